* sample_buffer column readout
*==============================================================================
* readout.sp  follower tracking twelve pixel levels across the rails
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

* pixel levels, 250 ns each after 2 us at mid-rail
vsig    vsrc    0       pwl(
+                         0       {vdd/2}      2u      {vdd/2}
+                         2.001u  0.2          2.25u   0.2
+                         2.251u  {vdd-0.2}    2.5u    {vdd-0.2}
+                         2.501u  0.2          2.75u   0.2
+                         2.751u  1.4          3u      1.4
+                         3.001u  {vdd-0.7}    3.25u   {vdd-0.7}
+                         3.251u  0.9          3.5u    0.9
+                         3.501u  {vdd-0.2}    3.75u   {vdd-0.2}
+                         3.751u  0.5          4u      0.5
+                         4.001u  {vdd-1.3}    4.25u   {vdd-1.3}
+                         4.251u  {vdd-0.2}    4.5u    {vdd-0.2}
+                         4.501u  0.2          4.75u   0.2
+                         4.751u  {vdd/2}      5u      {vdd/2} )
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

tran 0.5n 5u 0 1n

strcmp idle $curplot const
if $idle = 0
  echo Error: the transient did not run
  quit 1
end
if time[length(time) - 1] < 4.999u
  echo Error: the transient stopped before 5 us
  quit 1
end

let vout = v(out)
wrdata readout.dat vsrc vout
.endc

.end
