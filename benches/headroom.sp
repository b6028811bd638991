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
.param  ibias=10u
ibias   bench   ibias   dc {ibias}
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
* copies of the summing devices
*------------------------------------------------------------------------------
* summing_stage will be an extracted layout whose devices are renumbered, so
* each device's V_DSsat is read off a copy of the same size whose terminals
* follow the real terminals through ideal sources. tests/test_measure_headroom.py
* holds these sizes and nets to spice/summing_stage.spice.
*       drain   gate    source  bulk    model         size
xc1     c1d     c1g     c1s     c1b     sg13_hv_pmos  w=196u  l=2u    ng=28
xc2     c2d     c2g     c2s     c2b     sg13_hv_pmos  w=196u  l=2u    ng=28
xc3     c3d     c3g     c3s     c3b     sg13_hv_pmos  w=120u  l=0.5u  ng=12
xc4     c4d     c4g     c4s     c4b     sg13_hv_pmos  w=120u  l=0.5u  ng=12
xc5     c5d     c5g     c5s     c5b     sg13_hv_pmos  w=40u   l=0.5u  ng=4
xc6     c6d     c6g     c6s     c6b     sg13_hv_nmos  w=40u   l=0.5u  ng=4
xc7     c7d     c7g     c7s     c7b     sg13_hv_nmos  w=100u  l=1u    ng=8
xc8     c8d     c8g     c8s     c8b     sg13_hv_nmos  w=100u  l=1u    ng=8
xc9     c9d     c9g     c9s     c9b     sg13_hv_nmos  w=54u   l=1.5u  ng=6
xc10    c10d    c10g    c10s    c10b    sg13_hv_nmos  w=54u   l=1.5u  ng=6

*       copy    net
ec1d    c1d  0  xdut.sum_pa       0  1
ec1g    c1g  0  xdut.psum         0  1
ec1s    c1s  0  vdd               0  1
ec1b    c1b  0  vdd               0  1
ec2d    c2d  0  xdut.sum_pb       0  1
ec2g    c2g  0  xdut.psum         0  1
ec2s    c2s  0  vdd               0  1
ec2b    c2b  0  vdd               0  1
ec3d    c3d  0  xdut.x3.float_hi  0  1
ec3g    c3g  0  xdut.pcasc        0  1
ec3s    c3s  0  xdut.sum_pa       0  1
ec3b    c3b  0  vdd               0  1
ec4d    c4d  0  xdut.gate_p       0  1
ec4g    c4g  0  xdut.pcasc        0  1
ec4s    c4s  0  xdut.sum_pb       0  1
ec4b    c4b  0  vdd               0  1
ec5d    c5d  0  xdut.x3.float_lo  0  1
ec5g    c5g  0  xdut.pab          0  1
ec5s    c5s  0  xdut.x3.float_hi  0  1
ec5b    c5b  0  xdut.x3.float_hi  0  1
ec6d    c6d  0  xdut.x3.float_hi  0  1
ec6g    c6g  0  xdut.nab          0  1
ec6s    c6s  0  xdut.x3.float_lo  0  1
ec6b    c6b  0  0                 0  1
ec7d    c7d  0  xdut.x3.mirror    0  1
ec7g    c7g  0  xdut.ncasc        0  1
ec7s    c7s  0  xdut.sum_na       0  1
ec7b    c7b  0  0                 0  1
ec8d    c8d  0  xdut.gate_n       0  1
ec8g    c8g  0  xdut.ncasc        0  1
ec8s    c8s  0  xdut.sum_nb       0  1
ec8b    c8b  0  0                 0  1
ec9d    c9d  0  xdut.sum_na       0  1
ec9g    c9g  0  xdut.x3.mirror    0  1
ec9s    c9s  0  0                 0  1
ec9b    c9b  0  0                 0  1
ec10d   c10d 0  xdut.sum_nb       0  1
ec10g   c10g 0  xdut.x3.mirror    0  1
ec10s   c10s 0  0                 0  1
ec10b   c10b 0  0                 0  1

*------------------------------------------------------------------------------
* output at 0.2 V and at VDD - 0.2 V
*------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vdd) v(xdut.sum_pa) v(xdut.sum_pb) v(xdut.sum_na) v(xdut.sum_nb) v(xdut.gate_p) v(xdut.gate_n) v(xdut.x3.float_hi) v(xdut.x3.float_lo) v(xdut.x3.mirror)
save @n.xc1.nsg13_hv_pmos[vdss] @n.xc2.nsg13_hv_pmos[vdss] @n.xc3.nsg13_hv_pmos[vdss] @n.xc4.nsg13_hv_pmos[vdss] @n.xc5.nsg13_hv_pmos[vdss]
save @n.xc6.nsg13_hv_nmos[vdss] @n.xc7.nsg13_hv_nmos[vdss] @n.xc8.nsg13_hv_nmos[vdss] @n.xc9.nsg13_hv_nmos[vdss] @n.xc10.nsg13_hv_nmos[vdss]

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

* V_DS from the nets, V_DSsat from the copies
let vout = v(out)
let vds_xm1 = v(vdd) - v(xdut.sum_pa)
let vds_xm2 = v(vdd) - v(xdut.sum_pb)
let vds_xm3 = v(xdut.sum_pa) - v(xdut.x3.float_hi)
let vds_xm4 = v(xdut.sum_pb) - v(xdut.gate_p)
let vds_xm5 = v(xdut.x3.float_hi) - v(xdut.x3.float_lo)
let vds_xm6 = v(xdut.x3.float_hi) - v(xdut.x3.float_lo)
let vds_xm7 = v(xdut.x3.mirror) - v(xdut.sum_na)
let vds_xm8 = v(xdut.gate_n) - v(xdut.sum_nb)
let vds_xm9 = v(xdut.sum_na)
let vds_xm10 = v(xdut.sum_nb)
let vdss_xm1 = abs(@n.xc1.nsg13_hv_pmos[vdss])
let vdss_xm2 = abs(@n.xc2.nsg13_hv_pmos[vdss])
let vdss_xm3 = abs(@n.xc3.nsg13_hv_pmos[vdss])
let vdss_xm4 = abs(@n.xc4.nsg13_hv_pmos[vdss])
let vdss_xm5 = abs(@n.xc5.nsg13_hv_pmos[vdss])
let vdss_xm6 = abs(@n.xc6.nsg13_hv_nmos[vdss])
let vdss_xm7 = abs(@n.xc7.nsg13_hv_nmos[vdss])
let vdss_xm8 = abs(@n.xc8.nsg13_hv_nmos[vdss])
let vdss_xm9 = abs(@n.xc9.nsg13_hv_nmos[vdss])
let vdss_xm10 = abs(@n.xc10.nsg13_hv_nmos[vdss])
wrdata headroom.dat vout vds_xm1 vdss_xm1 vds_xm2 vdss_xm2 vds_xm3 vdss_xm3 vds_xm4 vdss_xm4 vds_xm5 vdss_xm5 vds_xm6 vdss_xm6 vds_xm7 vdss_xm7 vds_xm8 vdss_xm8 vds_xm9 vdss_xm9 vds_xm10 vdss_xm10
.endc

.end
