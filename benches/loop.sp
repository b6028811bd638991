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
* common-mode sweep
*------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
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
