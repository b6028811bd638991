* sample_buffer loop gain
*==============================================================================
* loop.sp  follower loop gain by double injection over common mode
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
* buffer, input and load
*------------------------------------------------------------------------------
xdut    vdd 0 inp inn out en ibias sample_buffer

vsig    vsrc    0       {vdd/2}
rsig    vsrc    inp     1k
xload   out     0       cap_cmim  w=36.4u  l=36.4u

* loop break between out and inn, closed at DC by both sources
vinj    brk     out     dc 0  ac 1           $ series voltage injection
iinj    0       brk     dc 0  ac 0           $ shunt current injection
vload   brk     inn     dc 0                 $ ammeter into the inn pin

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
+ h66=0 h67=0 h68=0 h69=0
+ h70=0 h71=0 h72=0 h73=0
.nodeset v(inp)={h1} v(inn)={h2} v(out)={h3} v(xdut.enb)={h4}
+ v(xdut.nbias)={h5} v(xdut.pbias)={h6} v(xdut.ncasc)={h7} v(xdut.pcasc)={h8}
+ v(xdut.psum)={h9} v(xdut.nab)={h10} v(xdut.pab)={h11} v(xdut.nshift)={h12}
+ v(xdut.pshift)={h13} v(xdut.plift)={h14} v(xdut.ndrop)={h15}
+ v(xdut.ptop)={h16} v(xdut.pbot)={h17} v(xdut.ntop)={h18} v(xdut.nbot)={h19}
+ v(xdut.sum_pa)={h20} v(xdut.sum_pb)={h21} v(xdut.sum_na)={h22}
+ v(xdut.sum_nb)={h23} v(xdut.gate_p)={h24} v(xdut.gate_n)={h25}
+ v(xdut.x1.bb_nab_p)={h26} v(xdut.x1.bb_nab_s)={h27}
+ v(xdut.x1.bb_ncasc_p)={h28} v(xdut.x1.bb_ncasc_s)={h29}
+ v(xdut.x1.bb_pab_c)={h30} v(xdut.x1.bb_pab_n)={h31} v(xdut.x1.bb_pab_s)={h32}
+ v(xdut.x1.bb_pcasc_c)={h33} v(xdut.x1.bb_pcasc_n)={h34}
+ v(xdut.x1.bb_pcasc_s)={h35} v(xdut.x1.bb_psum_c)={h36}
+ v(xdut.x1.bb_psum_n)={h37} v(xdut.x1.bb_psum_s)={h38} v(xdut.x1.nc_d)={h39}
+ v(xdut.x1.nc_q)={h40} v(xdut.x1.nd_c)={h41} v(xdut.x1.nd_g)={h42}
+ v(xdut.x1.nd_m)={h43} v(xdut.x1.nd_q)={h44} v(xdut.x1.nd_s)={h45}
+ v(xdut.x1.pa_c)={h46} v(xdut.x1.pa_g)={h47} v(xdut.x1.pa_m)={h48}
+ v(xdut.x1.pa_q)={h49} v(xdut.x1.pa_s)={h50} v(xdut.x1.pb_d)={h51}
+ v(xdut.x1.pb_q)={h52} v(xdut.x2.follow_na)={h53} v(xdut.x2.follow_nb)={h54}
+ v(xdut.x2.follow_pa)={h55} v(xdut.x2.follow_pb)={h56}
+ v(xdut.x2.gate_na)={h57} v(xdut.x2.gate_nb)={h58} v(xdut.x2.gate_pa)={h59}
+ v(xdut.x2.gate_pb)={h60} v(xdut.x2.tail_an)={h61} v(xdut.x2.tail_ap)={h62}
+ v(xdut.x2.tail_mn)={h63} v(xdut.x2.tail_mp)={h64} v(xdut.x3.float_hi)={h65}
+ v(xdut.x3.float_lo)={h66} v(xdut.x3.mirror)={h67} v(xdut.x5.cn_mid)={h68}
+ v(xdut.x5.cp_mid)={h69}
+ v(xdut.x6.rise_a)={h70} v(xdut.x6.rise_b)={h71} v(xdut.x6.fall_c)={h72} v(xdut.x6.fall_d)={h73}

*------------------------------------------------------------------------------
* common-mode sweep
*------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* hints from mid-rail, in the order of the nodeset lines
set hints = ( inp inn out xdut.enb xdut.nbias xdut.pbias xdut.ncasc )
set hints = ( $hints xdut.pcasc xdut.psum xdut.nab xdut.pab xdut.nshift )
set hints = ( $hints xdut.pshift xdut.plift xdut.ndrop xdut.ptop xdut.pbot )
set hints = ( $hints xdut.ntop xdut.nbot xdut.sum_pa xdut.sum_pb xdut.sum_na )
set hints = ( $hints xdut.sum_nb xdut.gate_p xdut.gate_n xdut.x1.bb_nab_p )
set hints = ( $hints xdut.x1.bb_nab_s xdut.x1.bb_ncasc_p xdut.x1.bb_ncasc_s )
set hints = ( $hints xdut.x1.bb_pab_c xdut.x1.bb_pab_n xdut.x1.bb_pab_s )
set hints = ( $hints xdut.x1.bb_pcasc_c xdut.x1.bb_pcasc_n )
set hints = ( $hints xdut.x1.bb_pcasc_s xdut.x1.bb_psum_c xdut.x1.bb_psum_n )
set hints = ( $hints xdut.x1.bb_psum_s xdut.x1.nc_d xdut.x1.nc_q )
set hints = ( $hints xdut.x1.nd_c xdut.x1.nd_g xdut.x1.nd_m xdut.x1.nd_q )
set hints = ( $hints xdut.x1.nd_s xdut.x1.pa_c xdut.x1.pa_g xdut.x1.pa_m )
set hints = ( $hints xdut.x1.pa_q xdut.x1.pa_s xdut.x1.pb_d xdut.x1.pb_q )
set hints = ( $hints xdut.x2.follow_na xdut.x2.follow_nb xdut.x2.follow_pa )
set hints = ( $hints xdut.x2.follow_pb xdut.x2.gate_na xdut.x2.gate_nb )
set hints = ( $hints xdut.x2.gate_pa xdut.x2.gate_pb xdut.x2.tail_an )
set hints = ( $hints xdut.x2.tail_ap xdut.x2.tail_mn xdut.x2.tail_mp )
set hints = ( $hints xdut.x3.float_hi xdut.x3.float_lo xdut.x3.mirror )
set hints = ( $hints xdut.x5.cn_mid xdut.x5.cp_mid )
set hints = ( $hints xdut.x6.rise_a xdut.x6.rise_b xdut.x6.fall_c xdut.x6.fall_d )
op
let k = 1
foreach net $hints
  let value = v($net)
  alterparam h$&k = $&value
  let k = k + 1
end
reset
destroy all

save v(out) v(brk) i(vinj) i(vload)

let supply = @vdd[dc]
let points = floor((supply - 0.4)/0.05 + 0.5) + 1
let k = 0
while k < points
  let level = 0.2 + 0.05*k
  alter vsig dc = $&level

  * A failed operating point falls back silently, so check the follower first.
  op
  let error = abs(v(out) - level)
  if error > 0.01
    echo Error: the follower sits at $&v(out) V with the input at $&level V
    quit 1
  end

  * voltage injection
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 10 1g
  strcmp idle $curplot const
  if $idle = 0
    echo Error: the voltage injection at vcm $&level V did not run
    quit 1
  end
  let vx = v(out)
  let vy = v(brk)
  set vplot = $curplot

  * current injection
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 10 1g
  strcmp idle $curplot $vplot
  if $idle = 0
    echo Error: the current injection at vcm $&level V did not run
    quit 1
  end
  let ix = -i(vinj)
  let iy = i(vload)

  let vx_re = real({$vplot}.vx)
  let vx_im = imag({$vplot}.vx)
  let vy_re = real({$vplot}.vy)
  let vy_im = imag({$vplot}.vy)
  let ix_re = real(ix)
  let ix_im = imag(ix)
  let iy_re = real(iy)
  let iy_im = imag(iy)
  let vcm = level + 0*ix_re
  wrdata loop_{$&k}.dat vx_re vx_im vy_re vy_im ix_re ix_im iy_re iy_im vcm

  * Drop the ac plots before counting on, because let would otherwise make a new k inside them.
  destroy all
  let k = k + 1
end
.endc

.end
