* follower_n gate-source voltage at 15 uA
*==============================================================================
* follower_n.sp  V_GS of the isolated N follower at mid-rail
*==============================================================================

*------------------------------------------------------------------------------
* supply and bias
*------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vin     inn     0       {vdd/2}
iref    vdd     nbias   dc 10u
xref    nbias   nbias   0   0   sg13_hv_nmos  w=5u  l=1u  ng=2   $ nbias unit of bias_network, 10 uA

*------------------------------------------------------------------------------
* cell
*------------------------------------------------------------------------------
xdut    vdd     0       inn     nbias   follow_na   follower_n

.control
set num_threads=1
op
let vgs_mv = 1000*(v(inn) - v(follow_na))
print vgs_mv
.endc

.end
