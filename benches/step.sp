* sample_buffer step response
*==============================================================================
* step.sp  follower settling after a 1 V step each way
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
xdut    vdd 0 inp out out en ibias sample_buffer

vsig    vsrc    0       pwl(0 1.0  2u 1.0  2.001u 2.0  3.001u 2.0  3.002u 1.0  4.002u 1.0)
rsig    vsrc    inp     1k
xload   out     0       cap_cmim  w=36.4u  l=36.4u

*------------------------------------------------------------------------------
* transient
*------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vsrc) v(out)

* A 0.5 ns step keeps the 1 mV band resolved near the edges.
tran 0.1n 4.002u 0 0.5n

strcmp idle $curplot const
if $idle = 0
  echo Error: the transient did not run
  quit 1
end
if time[length(time) - 1] < 4.001u
  echo Error: the transient stopped before 4.002 us
  quit 1
end

let vout = v(out)
wrdata step.dat vsrc vout
.endc

.end
