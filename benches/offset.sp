* sample_buffer input offset
*==============================================================================
* offset.sp  follower offset at one input level, settled transient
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

* The rail rows set level to 0.3 V and VDD - 0.3 V.
.param  level={vdd/2}
vsig    vsrc    0       {level}
rsig    vsrc    inp     1k
xload   out     0       cap_cmim  w=36.4u  l=36.4u

*------------------------------------------------------------------------------
* transient
*------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(out)

tran 10n 5u 0 20n

strcmp idle $curplot const
if $idle = 0
  echo Error: the transient did not run
  quit 1
end
if time[length(time) - 1] < 4.999u
  echo Error: the transient stopped before 5 us
  quit 1
end

let vin = v(inp)
let vout = v(out)
wrdata offset.dat vin vout
.endc

.end
