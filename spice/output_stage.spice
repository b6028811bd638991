*==============================================================================
* output_stage.spice  class-AB output with floating control pair
*==============================================================================
.subckt output_stage vdd vss gate_p gate_n nab pab en enb out

* output devices
XM1  out     gate_p  vdd     vdd  sg13_hv_pmos  w=270u  l=0.5u  ng=30  $ 260 uA at V_ov 0.13 V, V_DSsat 0.18 V at the top rail
XM2  out     gate_n  vss     vss  sg13_hv_nmos  w=240u  l=1u    ng=24  $ L=1u limits the drain-induced rise of Iq across the swing

* class-AB pair
XM3  gate_n  pab     gate_p  vdd  sg13_hv_pmos  w=120u  l=0.5u  ng=12  $ near weak inversion, so Iq moves little with the pair current
XM4  gate_p  nab     gate_n  vss  sg13_hv_nmos  w=120u  l=0.5u  ng=12

* disable
XM5  gate_p  en      vdd     vdd  sg13_hv_pmos  w=2u    l=0.5u
XM6  gate_n  enb     vss     vss  sg13_hv_nmos  w=2u    l=0.5u

* wire load, about 10 fF a node
XC1  gate_p  vss  cap_cmim  w=2.6u  l=2.6u
XC2  gate_n  vss  cap_cmim  w=2.6u  l=2.6u

.ends output_stage
