*==============================================================================
* summing_stage.spice  folded cascode summing stage with floating source
*==============================================================================
.subckt summing_stage vdd vss sum_pa sum_pb sum_na sum_nb psum pcasc ncasc nab pab
+ gate_p gate_n

* top current sources
XM1   sum_pa    psum    vdd       vdd       sg13_hv_pmos  w=196u  l=2u    ng=28  $ 131 uA at V_ov 0.27 V, so the top cascodes keep about 65 uA near VDD; 392 um2 for offset
XM2   sum_pb    psum    vdd       vdd       sg13_hv_pmos  w=196u  l=2u    ng=28

* top cascodes
XM3   float_hi  pcasc   sum_pa    vdd       sg13_hv_pmos  w=120u  l=0.5u  ng=12  $ V_DSsat 0.16 V at 90 uA
XM4   gate_p    pcasc   sum_pb    vdd       sg13_hv_pmos  w=120u  l=0.5u  ng=12

* floating current source
* XM5 sits in its own n-well on float_hi. Without the body effect float_hi
* drops by about 0.25 V, which keeps XM3 saturated at ff_hot, and the third-size
* devices keep the side-a pole fast when only 30 uA flows near VDD.
XM5   float_lo  pab     float_hi  float_hi  sg13_hv_pmos  w=40u   l=0.5u  ng=4   $ a third of the class-AB PMOS
XM6   float_hi  nab     float_lo  vss       sg13_hv_nmos  w=40u   l=0.5u  ng=4   $ a third of the class-AB NMOS

* The mirror gate sits below gate_n near VDD, and XM6 would then take the
* whole side-a current and collapse the source. XR1 lifts float_lo by the
* side-a current times 4.2 kohm, so XM6 stays off and both devices saturated.
XR1   float_lo  mirror  vss  rppd  w=0.5u  l=8u

* bottom cascodes
XM7   mirror    ncasc   sum_na    vss       sg13_hv_nmos  w=100u  l=1u    ng=8   $ V_DSsat 0.16 V at 90 uA
XM8   gate_n    ncasc   sum_nb    vss       sg13_hv_nmos  w=100u  l=1u    ng=8

* bottom mirror
XM9   sum_na    mirror  vss       vss       sg13_hv_nmos  w=54u   l=1.5u  ng=6   $ 30 to about 200 uA, 81 um2, short L for a fast mirror
XM10  sum_nb    mirror  vss       vss       sg13_hv_nmos  w=54u   l=1.5u  ng=6

.ends summing_stage
