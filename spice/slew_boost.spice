*==============================================================================
* slew_boost.spice  Dead-zone slew boost into the output gates
*==============================================================================
* Each sense device sees inp - out as its gate-source voltage, so it conducts
* only while the follower is more than a threshold away from its input and
* is off at every common mode once the loop has settled. Its current is
* mirrored onto both output gates, in the direction the loop is slewing them.
.subckt slew_boost vdd vss inp out gate_p gate_n en enb

*------------------------------------------------------------------------------
* Rising edge: inp above out pulls both gates down
*------------------------------------------------------------------------------
XSN   rise_a  inp     rise_s  out  sg13_hv_nmos w=4u  l=0.5u ng=1  $ own p-well on out, so its threshold stays near 0.7 V at the top of the swing
XSNI  out     vdd     vss     isolbox w=8u l=6u                  $ the isolbox of that p-well, n-isolation on vdd
XRSN  rise_s  out     vss     rppd w=0.5u l=9.3u                 $ 5 kohm, limits the first burst, which sets the pbias kick at ff
XPD   rise_a  rise_a  vdd     vdd  sg13_hv_pmos w=4u  l=0.5u ng=1
XPM   rise_b  rise_a  vdd     vdd  sg13_hv_pmos w=4u  l=0.5u ng=1
XND   rise_b  rise_b  vss     vss  sg13_hv_nmos w=2u  l=0.5u ng=1
XNP   gate_p  rise_b  vss     vss  sg13_hv_nmos w=8u  l=0.5u ng=2  $ 1:4, both gates alike so that the class-AB pair stays balanced; 1:8 bursts faster than the model's static boost table follows
XNN   gate_n  rise_b  vss     vss  sg13_hv_nmos w=8u  l=0.5u ng=2
XNOB  rise_b  enb     vss     vss  sg13_hv_nmos w=1u  l=0.5u ng=1  $ holds the pull-downs off with en low

* Idle mirror nodes carry only leakage, which leaves the operating point
* ill-conditioned. Long devices hold them at their rails and take a few uA
* of the boost.
XLA   rise_a  vss     vdd     vdd  sg13_hv_pmos w=0.5u l=20u ng=1
XLB   rise_b  vdd     vss     vss  sg13_hv_nmos w=0.5u l=20u ng=1

*------------------------------------------------------------------------------
* Falling edge: out above inp pulls both gates up
*------------------------------------------------------------------------------
XSP   fall_c  inp     fall_s  out  sg13_hv_pmos w=8u  l=0.5u ng=1  $ own n-well on out
XRSP  fall_s  out     vss     rppd w=0.5u l=9.3u                 $ 5 kohm, as the rising side
XNE   fall_c  fall_c  vss     vss  sg13_hv_nmos w=2u  l=0.5u ng=1
XNM   fall_d  fall_c  vss     vss  sg13_hv_nmos w=2u  l=0.5u ng=1
XPE   fall_d  fall_d  vdd     vdd  sg13_hv_pmos w=4u  l=0.5u ng=1
XPP   gate_p  fall_d  vdd     vdd  sg13_hv_pmos w=16u l=0.5u ng=2  $ 1:4
XPN   gate_n  fall_d  vdd     vdd  sg13_hv_pmos w=16u l=0.5u ng=2
XPOD  fall_d  en      vdd     vdd  sg13_hv_pmos w=2u  l=0.5u ng=1  $ holds the pull-ups off with en low
XLC   fall_c  vdd     vss     vss  sg13_hv_nmos w=0.5u l=20u ng=1
XLD   fall_d  vss     vdd     vdd  sg13_hv_pmos w=0.5u l=20u ng=1

.ends slew_boost
