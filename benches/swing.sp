* sample_buffer full-swing step response
*==============================================================================
* swing.sp  follower settling and bias kick on rail-to-rail steps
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

* 0.2 V <-> VDD - 0.2 V, two edges each way, 500 ns a level, so that each
* chain reaches its clipped state before the next edge
.param  vlow=0.2  vhigh={vdd-0.2}
vsig    vsrc    0       pwl(0 {vlow}  1.5u {vlow}  1.501u {vhigh}  2.0u {vhigh}  2.001u {vlow}
+                           2.5u {vlow}  2.501u {vhigh}  3.0u {vhigh}  3.001u {vlow}  3.501u {vlow})
.param  rsource=1k
rsig    vsrc    inp     {rsource}
xload   out     0       cap_cmim  w=36.4u  l=36.4u

* both levels for the dc sweep
.csparam vlow={vlow}
.csparam vhigh={vhigh}

*------------------------------------------------------------------------------
* static output at both levels, then the transient
*------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vsrc) v(out) v(xdut.nbias) v(xdut.pbias)

* The sweep runs ahead of the transient. Started from the state at the end of
* the transient, it landed on a second solution with pshift at VDD, which a
* transient leaves within 30 ns, and read the output 54 uV under the hold end
* at vhigh (tt).
let span = vhigh - vlow
dc vsig $&vlow $&vhigh $&span

strcmp idle $curplot const
if $idle = 0
  echo Error: the dc sweep did not run
  quit 1
end
if length(v(out)) <> 2
  echo Error: the dc sweep did not give the two levels
  quit 1
end

let level = v(vsrc)
let vout = v(out)
wrdata swing_dc.dat level vout
set sweep = $curplot

* A 0.5 ns step keeps the 1 mV band resolved near the edges.
tran 0.1n 3.501u 0 0.5n

strcmp idle $curplot $sweep
if $idle = 0
  echo Error: the transient did not run
  quit 1
end
if time[length(time) - 1] < 3.5u
  echo Error: the transient stopped before 3.501 us
  quit 1
end

let vout = v(out)
let nbias = v(xdut.nbias)
let pbias = v(xdut.pbias)
wrdata swing.dat vsrc vout nbias pbias
.endc

.end
