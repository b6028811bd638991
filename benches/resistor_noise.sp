* kit poly resistor thermal noise
*==============================================================================
* resistor_noise.sp  noise of a lone rppd, rhigh and rsil against 4kTR
*==============================================================================

*------------------------------------------------------------------------------
* one resistor on each current source, body on ground
*------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
irppd   0       nrppd   dc 0  ac 1
xrppd   nrppd   0       0     rppd   w=2u  l=20u           $ about 2.6 kohm
irhigh  0       nrhigh  dc 0  ac 1
xrhigh  nrhigh  0       0     rhigh  w=2u  l=20u           $ about 14 kohm
irsil   0       nrsil   dc 0  ac 1
xrsil   nrsil   0       0     rsil   w=2u  l=20u           $ about 74 ohm

*------------------------------------------------------------------------------
* resistance at 1 uA, then noise with no current
*------------------------------------------------------------------------------
* No current flows during the noise runs, so flicker noise is left out.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alter irppd dc = 1u
alter irhigh dc = 1u
alter irsil dc = 1u
op
let ohm_rppd = v(nrppd)/1u
let ohm_rhigh = v(nrhigh)/1u
let ohm_rsil = v(nrsil)/1u
set resistance = $curplot
alter irppd dc = 0
alter irhigh dc = 0
alter irsil dc = 0

noise v(nrppd) irppd dec 1 1k 100meg
setplot previous
let n_rppd = onoise_spectrum
let r_rppd = {$resistance}.ohm_rppd + 0*n_rppd
set spectra = $curplot

noise v(nrhigh) irhigh dec 1 1k 100meg
setplot previous
set part = $curplot
setplot $spectra
let n_rhigh = {$part}.onoise_spectrum
let r_rhigh = {$resistance}.ohm_rhigh + 0*n_rhigh

noise v(nrsil) irsil dec 1 1k 100meg
setplot previous
set part = $curplot
setplot $spectra
let n_rsil = {$part}.onoise_spectrum
let r_rsil = {$resistance}.ohm_rsil + 0*n_rsil

wrdata resistor_noise.dat r_rppd n_rppd r_rhigh n_rhigh r_rsil n_rsil
.endc

.end
