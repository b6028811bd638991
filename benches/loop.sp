* sample_buffer loop gain
*==============================================================================
* loop.sp  follower loop gain over the common-mode sweep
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
* buffer, input and load
*------------------------------------------------------------------------------
xdut    vdd 0 inp inn out en ibias sample_buffer

vsig    vsrc    0       {vdd/2}
rsig    vsrc    inp     1k
xload   out     0       cap_cmim  w=36.4u  l=36.4u

* loop break
lbreak  out     inn     1g                   $ closes the loop at DC only
cprobe  probe   inn     1
vprobe  probe   0       dc 0  ac 1

*------------------------------------------------------------------------------
* common-mode sweep
*------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(inn)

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

  ac dec 20 10 1g

  strcmp idle $curplot const
  if $idle = 0
    echo Error: the ac analysis at vcm $&level V did not run
    quit 1
  end

  let gain = -v(out)/v(inn)
  let mag_db = db(gain)
  let phase_deg = 180/pi*cph(gain)
  let vcm = level + 0*mag_db
  wrdata loop_{$&k}.dat mag_db phase_deg vcm

  * Drop the ac plot before counting on, because let would otherwise make a new k inside it.
  destroy all
  let k = k + 1
end
.endc

.end
