* sample_buffer start-up
*==============================================================================
* startup.sp  follower start-up from a supply ramp and enable edges
*==============================================================================
.include spice/sample_buffer.spice

.option method=gear reltol=1e-4

*------------------------------------------------------------------------------
* supply, bias and enable
*------------------------------------------------------------------------------
vdd     vdd     0       pwl(0 0  1u {vdd})
vbench  bench   0       pwl(0 0  1u {vdd})
.param  ibias=10u
ibias   bench   ibias   dc {ibias}
rbias   bench   ibias   10meg
cbias   bench   ibias   0.5p
ven     enable  0       pwl(0 0  1u {vdd}  6u {vdd}  6.001u 0  10u 0  10.001u {vdd}
+                               15u {vdd}  15.001u 0  19u 0  19.001u {vdd}
+                               24u {vdd}  24.001u 0  28u 0  28.001u {vdd}  33u {vdd})
ren     enable  en      1k

*------------------------------------------------------------------------------
* buffer, input and load
*------------------------------------------------------------------------------
xdut    vdd 0 inp out out en ibias sample_buffer

vsig    vsrc    0       pwl(0 0  1u {vdd/2}  16u {vdd/2}  16.001u 0.2  25u 0.2  25.001u {vdd-0.2})
rsig    vsrc    inp     1k
xload   out     0       cap_cmim  w=36.4u  l=36.4u

* While disabled, the load is held at the far end of the next input level and
* let go 100 ns before en rises, so each enable edge starts a full swing.
vhold   hold    0       pwl(0 0  16u 0  16.001u {vdd-0.2}  25u {vdd-0.2}  25.001u 0.2)
vgrab   grab    0       pwl(0 0  16u 0  16.001u 1  18.9u 1  18.901u 0
+                               25u 0  25.001u 1  27.9u 1  27.901u 0)
shold   out     hold    grab  0  holdswitch
.model  holdswitch sw(vt=0.5 vh=0 ron=100 roff=1e12)

*------------------------------------------------------------------------------
* transient from zero
*------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(vsrc) v(out) i(vdd)

tran 1n 33u 0 2n uic

strcmp idle $curplot const
if $idle = 0
  echo Error: the transient did not run
  quit 1
end
if time[length(time) - 1] < 32.999u
  echo Error: the transient stopped before 33 us
  quit 1
end

let vdd = v(vdd)
let en = v(en)
let vout = v(out)
let idd = -i(vdd)
wrdata startup.dat vdd en vsrc vout idd
.endc

.end
