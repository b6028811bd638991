* sample_buffer summing headroom
*==============================================================================
* headroom.sp  saturation margin of the summing devices at both rails
*==============================================================================
.include spice/sample_buffer.spice

.option method=gear reltol=1e-4

*------------------------------------------------------------------------------
* supply, bias and enable
*------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vbench  bench   0       {vdd}
ibias   bench   ibias   dc 10u
rbias   bench   ibias   10meg
cbias   bench   ibias   0.5p
ven     enable  0       {vdd}
ren     enable  en      1k

*------------------------------------------------------------------------------
* follower, input and load
*------------------------------------------------------------------------------
xdut    vdd 0 inp out out en ibias sample_buffer

vsig    vsrc    0       {vdd/2}
rsig    vsrc    inp     1k
xload   out     0       cap_cmim  w=36.4u  l=36.4u

*------------------------------------------------------------------------------
* output at 0.2 V and at VDD - 0.2 V
*------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) @n.xdut.x3.xm1.nsg13_hv_pmos[vds] @n.xdut.x3.xm1.nsg13_hv_pmos[vdss] @n.xdut.x3.xm2.nsg13_hv_pmos[vds] @n.xdut.x3.xm2.nsg13_hv_pmos[vdss] @n.xdut.x3.xm3.nsg13_hv_pmos[vds] @n.xdut.x3.xm3.nsg13_hv_pmos[vdss] @n.xdut.x3.xm4.nsg13_hv_pmos[vds] @n.xdut.x3.xm4.nsg13_hv_pmos[vdss] @n.xdut.x3.xm5.nsg13_hv_pmos[vds] @n.xdut.x3.xm5.nsg13_hv_pmos[vdss] @n.xdut.x3.xm6.nsg13_hv_nmos[vds] @n.xdut.x3.xm6.nsg13_hv_nmos[vdss] @n.xdut.x3.xm7.nsg13_hv_nmos[vds] @n.xdut.x3.xm7.nsg13_hv_nmos[vdss] @n.xdut.x3.xm8.nsg13_hv_nmos[vds] @n.xdut.x3.xm8.nsg13_hv_nmos[vdss] @n.xdut.x3.xm9.nsg13_hv_nmos[vds] @n.xdut.x3.xm9.nsg13_hv_nmos[vdss] @n.xdut.x3.xm10.nsg13_hv_nmos[vds] @n.xdut.x3.xm10.nsg13_hv_nmos[vdss]

let top = @vdd[dc] - 0.2
let span = top - 0.2
dc vsig 0.2 $&top $&span

strcmp idle $curplot const
if $idle = 0
  echo Error: the dc sweep did not run
  quit 1
end
if length(v(out)) < 2
  echo Error: the dc sweep gave fewer than two points
  quit 1
end

let vout = v(out)
let vds_xm1 = abs(@n.xdut.x3.xm1.nsg13_hv_pmos[vds])
let vdss_xm1 = abs(@n.xdut.x3.xm1.nsg13_hv_pmos[vdss])
let vds_xm2 = abs(@n.xdut.x3.xm2.nsg13_hv_pmos[vds])
let vdss_xm2 = abs(@n.xdut.x3.xm2.nsg13_hv_pmos[vdss])
let vds_xm3 = abs(@n.xdut.x3.xm3.nsg13_hv_pmos[vds])
let vdss_xm3 = abs(@n.xdut.x3.xm3.nsg13_hv_pmos[vdss])
let vds_xm4 = abs(@n.xdut.x3.xm4.nsg13_hv_pmos[vds])
let vdss_xm4 = abs(@n.xdut.x3.xm4.nsg13_hv_pmos[vdss])
let vds_xm5 = abs(@n.xdut.x3.xm5.nsg13_hv_pmos[vds])
let vdss_xm5 = abs(@n.xdut.x3.xm5.nsg13_hv_pmos[vdss])
let vds_xm6 = abs(@n.xdut.x3.xm6.nsg13_hv_nmos[vds])
let vdss_xm6 = abs(@n.xdut.x3.xm6.nsg13_hv_nmos[vdss])
let vds_xm7 = abs(@n.xdut.x3.xm7.nsg13_hv_nmos[vds])
let vdss_xm7 = abs(@n.xdut.x3.xm7.nsg13_hv_nmos[vdss])
let vds_xm8 = abs(@n.xdut.x3.xm8.nsg13_hv_nmos[vds])
let vdss_xm8 = abs(@n.xdut.x3.xm8.nsg13_hv_nmos[vdss])
let vds_xm9 = abs(@n.xdut.x3.xm9.nsg13_hv_nmos[vds])
let vdss_xm9 = abs(@n.xdut.x3.xm9.nsg13_hv_nmos[vdss])
let vds_xm10 = abs(@n.xdut.x3.xm10.nsg13_hv_nmos[vds])
let vdss_xm10 = abs(@n.xdut.x3.xm10.nsg13_hv_nmos[vdss])
wrdata headroom.dat vout vds_xm1 vdss_xm1 vds_xm2 vdss_xm2 vds_xm3 vdss_xm3 vds_xm4 vdss_xm4 vds_xm5 vdss_xm5 vds_xm6 vdss_xm6 vds_xm7 vdss_xm7 vds_xm8 vdss_xm8 vds_xm9 vdss_xm9 vds_xm10 vdss_xm10
.endc

.end
