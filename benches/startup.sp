* sample_buffer start-up
*==============================================================================
* startup.sp  follower start-up from a supply ramp and enable
*==============================================================================
.include spice/sample_buffer.spice

.option method=gear reltol=1e-4

*------------------------------------------------------------------------------
* supply, bias and enable
*------------------------------------------------------------------------------
vdd     vdd     0       pwl(0 0  1u {vdd})
vbench  bench   0       pwl(0 0  1u {vdd})
ibias   bench   ibias   dc 10u
rbias   bench   ibias   10meg
cbias   bench   ibias   0.5p
ven     enable  0       pwl(0 0  1u {vdd}  6u {vdd}  6.001u 0  10u 0  10.001u {vdd}  15u {vdd})
ren     enable  en      1k

*------------------------------------------------------------------------------
* buffer, input and load
*------------------------------------------------------------------------------
xdut    vdd 0 inp out out en ibias sample_buffer

vsig    vsrc    0       pwl(0 0  1u {vdd/2})
rsig    vsrc    inp     1k
xload   out     0       cap_cmim  w=36.4u  l=36.4u

*------------------------------------------------------------------------------
* transient from zero
*------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(vsrc) v(out) i(vdd)

tran 1n 15u 0 2n uic

strcmp idle $curplot const
if $idle = 0
  echo Error: the transient did not run
  quit 1
end
if time[length(time) - 1] < 14.999u
  echo Error: the transient stopped before 15 us
  quit 1
end

let vdd = v(vdd)
let en = v(en)
let vout = v(out)
let idd = -i(vdd)
wrdata startup.dat vdd en vsrc vout idd
.endc

.end
