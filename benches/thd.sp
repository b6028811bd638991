* sample_buffer harmonic distortion
*==============================================================================
* thd.sp  follower output for 2.6 Vpp at 1 MHz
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

vsig    vsrc    0       sin({vdd/2} 1.3 1meg)
rsig    vsrc    inp     1k
xload   out     0       cap_cmim  w=36.4u  l=36.4u

*------------------------------------------------------------------------------
* transient
*------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)

* 2 us to settle, then four whole periods
tran 1n 6u 0 1n

strcmp idle $curplot const
if $idle = 0
  echo Error: the transient did not run
  quit 1
end
if time[length(time) - 1] < 5.999u
  echo Error: the transient stopped before 6 us
  quit 1
end

let vout = v(out)
wrdata thd.dat vout
.endc

.end
