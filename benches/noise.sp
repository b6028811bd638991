* sample_buffer input-referred noise
*==============================================================================
* noise.sp  follower noise density at three input levels
*==============================================================================
.include spice/sample_buffer.spice

.option method=gear reltol=1e-4

*------------------------------------------------------------------------------
* supply, bias and enable
*------------------------------------------------------------------------------
* The bench resistors are noiseless, so that only the buffer's own devices
* count in the figure.
.param ibias=10u
vdd     vdd     0       {vdd}
vbench  bench   0       {vdd}
ibias   bench   ibias   dc {ibias}
rbias   bench   ibias   10meg  noisy=0
cbias   bench   ibias   0.5p
ven     enable  0       {vdd}
ren     enable  en      1k     noisy=0

*------------------------------------------------------------------------------
* follower, input and load
*------------------------------------------------------------------------------
xdut    vdd 0 inp out out en ibias sample_buffer

vsig    vsrc    0       dc {vdd/2} ac 1
rsig    vsrc    inp     1k     noisy=0
xload   out     0       cap_cmim  w=36.4u  l=36.4u

*------------------------------------------------------------------------------
* 0.3 V, mid-rail and VDD - 0.3 V
*------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let supply = @vdd[dc]
let k = 0
while k < 3
  let level = 0.3 + k*(supply - 0.6)/2
  alter vsig dc = $&level

  * A failed operating point falls back silently, so check the follower first.
  op
  let error = abs(v(out) - level)
  if error > 0.01
    echo Error: the follower sits at $&v(out) V with the input at $&level V
    quit 1
  end

  * The last field keeps every device's total, and noise leaves those totals as the
  * current plot with the spectra one before.
  noise v(out) vsig dec 20 1k 100meg 1
  strcmp idle $curplot const
  if $idle = 0
    echo Error: the noise analysis at $&level V did not run
    quit 1
  end
  print all > noise_totals_{$&k}.txt
  setplot previous
  let vcm = level + 0*onoise_spectrum
  wrdata noise_{$&k}.dat inoise_spectrum onoise_spectrum vcm

  destroy all
  let k = k + 1
end
.endc

.end
