* sample_buffer input and summing gm
*==============================================================================
* gm.sp  pair currents, gm and shift chains over common mode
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
* blocks, with ammeters between the pairs and the summing nodes
*------------------------------------------------------------------------------
xb      vdd 0 en ibias enb nbias pbias ncasc pcasc psum nab pab nshift pshift plift ndrop
+       ptop pbot ntop nbot ndeg bias_network
xi      vdd 0 inp inn nbias pbias nshift pshift plift ndrop ptop pbot ntop nbot ndeg
+       in_pa in_pb in_na in_nb input_stage
xs      vdd 0 sum_pa sum_pb sum_na sum_nb psum pcasc ncasc nab pab gate_p gate_n
+       summing_stage
xo      vdd 0 gate_p gate_n nab pab en enb out
+       output_stage
xc      out gate_p gate_n 0
+       compensation
xsb     vdd 0 inp out gate_p gate_n en enb
+       slew_boost

vpa     sum_pa  in_pa   0
vpb     sum_pb  in_pb   0
vna     in_na   sum_na  0
vnb     in_nb   sum_nb  0

*------------------------------------------------------------------------------
* input, load and loop break
*------------------------------------------------------------------------------
vsig    vsrc    0       dc {vdd/2} ac 1
rsig    vsrc    inp     1k
xload   out     0       cap_cmim  w=36.4u  l=36.4u

lbreak  out     inn     1g                   $ follower at DC, open at 1 kHz
cground inn     0       1

*------------------------------------------------------------------------------
* operating-point hints
*------------------------------------------------------------------------------
* An op from scratch takes about 1500 Newton iterations of gmin stepping on the
* extracted blocks, and each ac redoes it. One op at mid-rail fills in these
* nodesets, after which each op of the sweep converges in a few iterations.
.param h1=0 h2=0 h3=0 h4=0 h5=0 h6=0 h7=0 h8=0 h9=0 h10=0 h11=0 h12=0 h13=0
+ h14=0 h15=0 h16=0 h17=0 h18=0 h19=0 h20=0 h21=0 h22=0 h23=0 h24=0 h25=0 h26=0
+ h27=0 h28=0 h29=0 h30=0 h31=0 h32=0 h33=0 h34=0 h35=0 h36=0 h37=0 h38=0 h39=0
+ h40=0 h41=0 h42=0 h43=0 h44=0 h45=0 h46=0 h47=0 h48=0 h49=0 h50=0 h51=0 h52=0
+ h53=0 h54=0 h55=0 h56=0 h57=0 h58=0 h59=0 h60=0 h61=0 h62=0 h63=0 h64=0 h65=0
+ h66=0 h67=0 h68=0 h69=0 h70=0 h71=0 h72=0 h73=0
+ h74=0 h75=0 h76=0 h77=0
.nodeset v(inp)={h1} v(inn)={h2} v(out)={h3} v(enb)={h4} v(nbias)={h5}
+ v(pbias)={h6} v(ncasc)={h7} v(pcasc)={h8} v(psum)={h9} v(nab)={h10}
+ v(pab)={h11} v(nshift)={h12} v(pshift)={h13} v(plift)={h14} v(ndrop)={h15}
+ v(ptop)={h16} v(pbot)={h17} v(ntop)={h18} v(nbot)={h19} v(sum_pa)={h20}
+ v(sum_pb)={h21} v(sum_na)={h22} v(sum_nb)={h23} v(gate_p)={h24}
+ v(gate_n)={h25} v(in_pa)={h26} v(in_pb)={h27} v(in_na)={h28} v(in_nb)={h29}
+ v(xb.bb_nab_p)={h30} v(xb.bb_nab_s)={h31} v(xb.bb_ncasc_p)={h32}
+ v(xb.bb_ncasc_s)={h33} v(xb.bb_pab_c)={h34} v(xb.bb_pab_n)={h35}
+ v(xb.bb_pab_s)={h36} v(xb.bb_pcasc_c)={h37} v(xb.bb_pcasc_n)={h38}
+ v(xb.bb_pcasc_s)={h39} v(xb.bb_psum_c)={h40} v(xb.bb_psum_n)={h41}
+ v(xb.bb_psum_s)={h42} v(xb.nc_d)={h43} v(xb.nc_q)={h44} v(xb.nd_c)={h45}
+ v(xb.nd_g)={h46} v(xb.nd_m)={h47} v(xb.nd_q)={h48} v(xb.nd_s)={h49}
+ v(xb.pa_c)={h50} v(xb.pa_g)={h51} v(xb.pa_m)={h52} v(xb.pa_q)={h53}
+ v(xb.pa_s)={h54} v(xb.pb_d)={h55} v(xb.pb_q)={h56} v(xi.follow_na)={h57}
+ v(xi.follow_nb)={h58} v(xi.follow_pa)={h59} v(xi.follow_pb)={h60}
+ v(xi.gate_na)={h61} v(xi.gate_nb)={h62} v(xi.gate_pa)={h63}
+ v(xi.gate_pb)={h64} v(xi.tail_an)={h65} v(xi.tail_ap)={h66}
+ v(xi.tail_mn)={h67} v(xi.tail_mp)={h68} v(xs.float_hi)={h69}
+ v(xs.float_lo)={h70} v(xs.mirror)={h71} v(xc.cn_mid)={h72} v(xc.cp_mid)={h73}
+ v(xsb.rise_a)={h74} v(xsb.rise_b)={h75} v(xsb.fall_c)={h76} v(xsb.fall_d)={h77}

*------------------------------------------------------------------------------
* common-mode sweep
*------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* hints from mid-rail, in the order of the nodeset lines
set hints = ( inp inn out enb nbias pbias ncasc pcasc psum nab pab nshift )
set hints = ( $hints pshift plift ndrop ptop pbot ntop nbot sum_pa sum_pb )
set hints = ( $hints sum_na sum_nb gate_p gate_n in_pa in_pb in_na in_nb )
set hints = ( $hints xb.bb_nab_p xb.bb_nab_s xb.bb_ncasc_p xb.bb_ncasc_s )
set hints = ( $hints xb.bb_pab_c xb.bb_pab_n xb.bb_pab_s xb.bb_pcasc_c )
set hints = ( $hints xb.bb_pcasc_n xb.bb_pcasc_s xb.bb_psum_c xb.bb_psum_n )
set hints = ( $hints xb.bb_psum_s xb.nc_d xb.nc_q xb.nd_c xb.nd_g xb.nd_m )
set hints = ( $hints xb.nd_q xb.nd_s xb.pa_c xb.pa_g xb.pa_m xb.pa_q xb.pa_s )
set hints = ( $hints xb.pb_d xb.pb_q xi.follow_na xi.follow_nb xi.follow_pa )
set hints = ( $hints xi.follow_pb xi.gate_na xi.gate_nb xi.gate_pa )
set hints = ( $hints xi.gate_pb xi.tail_an xi.tail_ap xi.tail_mn xi.tail_mp )
set hints = ( $hints xs.float_hi xs.float_lo xs.mirror xc.cn_mid xc.cp_mid )
set hints = ( $hints xsb.rise_a xsb.rise_b xsb.fall_c xsb.fall_d )
op
let k = 1
foreach net $hints
  let value = v($net)
  alterparam h$&k = $&value
  let k = k + 1
end
reset
destroy all

let supply = @vdd[dc]
let points = floor((supply - 0.4)/0.025 + 0.5) + 1
echo "vcm gm_n gm_p i_n i_p vgs_fp vgs_cp vgs_fn vgs_cn" > gm.dat

let k = 0
while k < points
  let level = 0.2 + 0.025*k
  alter vsig dc = $&level

  * operating point, checked because a failed one falls back silently
  op
  let error = abs(v(out) - level)
  if error > 0.01
    echo Error: the follower sits at $&v(out) V with the input at $&level V
    quit 1
  end
  * Only port currents are read, because the extracted input stage renumbers
  * its devices; measure/gm.py splits each port into its two pairs.
  let i_n = i(vpa) + i(vpb)
  let i_p = i(vna) + i(vnb)
  let vgs_fp = v(xi.follow_pb) - v(inp)
  let vgs_cp = v(pbot) - v(xb.pb_d)
  let vgs_fn = v(inp) - v(xi.follow_nb)
  let vgs_cn = v(xb.nc_d) - v(ntop)
  set dc_values = "$&i_n $&i_p $&vgs_fp $&vgs_cp $&vgs_fn $&vgs_cn"

  * transconductance at 1 kHz
  ac lin 1 1k 1k
  let drive = real(v(inp) - v(inn))
  let gm_n = real(i(vpb) - i(vpa))/drive
  let gm_p = real(i(vna) - i(vnb))/drive
  echo "$&level $&gm_n $&gm_p $dc_values" >> gm.dat

  destroy all
  let k = k + 1
end

*------------------------------------------------------------------------------
* auxiliary gate response, each pair in its own band
*------------------------------------------------------------------------------
alter vsig dc = 0.5
ac dec 20 1k 1g
let aux_p_ratio = mag(v(xi.gate_pb)/v(inp))
set pplot = $curplot

let high = supply - 0.5
alter vsig dc = $&high
ac dec 20 1k 1g
let aux_p = {$pplot}.aux_p_ratio
let aux_n = mag(v(xi.gate_nb)/v(inp))
wrdata aux.dat aux_p aux_n
.endc

.end
