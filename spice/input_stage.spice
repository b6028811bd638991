*==============================================================================
* input_stage.spice  Four-pair constant-gm input with level shifts
*==============================================================================
* Side a carries the inn gates and side b the inp gates. The N-type pairs pull
* from sum_pa/sum_pb, the P-type pairs push into sum_na/sum_nb.
.subckt input_stage vdd vss inp inn nbias pbias nshift pshift plift ndrop
+ ptop pbot ntop nbot ndeg sum_pa sum_pb sum_na sum_nb

*------------------------------------------------------------------------------
* Main N pair
*------------------------------------------------------------------------------
XMNA   sum_pa inn    tail_mn vss sg13_hv_nmos w=48u l=1.5u ng=6  $ 72 um2 for offset, gm/Id near 11 at 30 uA
XMNB   sum_pb inp    tail_mn vss sg13_hv_nmos w=48u l=1.5u ng=6
XMNT   tail_mn nbias vss     vss sg13_hv_nmos w=30u l=1u   ng=12 $ six nbias units, 60 uA, V_DSsat near 0.2 V

*------------------------------------------------------------------------------
* Main P pair
*------------------------------------------------------------------------------
XMPA   sum_na inn    tail_mp tail_mp sg13_hv_pmos w=96u l=1u ng=12 $ own well on the tail node, 96 um2 for offset
XMPB   sum_nb inp    tail_mp tail_mp sg13_hv_pmos w=96u l=1u ng=12
XMPT   tail_mp pbias vdd     vdd     sg13_hv_pmos w=60u l=1u ng=12 $ six pbias units, 60 uA

*------------------------------------------------------------------------------
* Auxiliary P pair, gates shifted up
*------------------------------------------------------------------------------
XAPA   sum_na gate_pa tail_ap tail_ap sg13_hv_pmos w=66u l=0.5u ng=12 $ gm a little above the main N pair, offsets the back end droop and the bypass divider near ground
XAPB   sum_nb gate_pb tail_ap tail_ap sg13_hv_pmos w=66u l=0.5u ng=12
XAPT   tail_ap pbias  vdd     vdd     sg13_hv_pmos w=60u l=1u   ng=12

*------------------------------------------------------------------------------
* Auxiliary N pair, gates shifted down
*------------------------------------------------------------------------------
XANA   sum_pa gate_na tail_an vss sg13_hv_nmos w=50u l=1u ng=10 $ gm above the main P pair, offsets the back end droop near VDD (ff corners)
XANB   sum_pb gate_nb tail_an vss sg13_hv_nmos w=50u l=1u ng=10
XANT   tail_an nbias  vss     vss sg13_hv_nmos w=30u l=1u   ng=12

*------------------------------------------------------------------------------
* P-side shift chains (inn to gate_pa, inp to gate_pb)
*------------------------------------------------------------------------------
* followers
XFPA   vss    inn    follow_pa follow_pa sg13_hv_pmos w=120u l=1u ng=12 $ own well on the source, weak inversion at 30 uA
XFPB   vss    inp    follow_pb follow_pb sg13_hv_pmos w=120u l=1u ng=12
XIFPA  follow_pa pbias vdd vdd sg13_hv_pmos w=30u l=1u ng=6          $ 30 uA, so the follower that drives the bypass keeps its pole far above the crossover
XIFPB  follow_pb pbias vdd vdd sg13_hv_pmos w=30u l=1u ng=6

* shift resistors, bypassed from the follower source
* The bypass hangs on the follower source, not on the input pin, so the
* source resistance carries no bypass current. A clipped chain keeps only
* (2 I_rep - I_f) R of its shift, which returns within the boosted slew, and
* R times the bypass and gate load sets the doublet that the inn-side chain
* puts into the loop after a full swing.
XRPA   gate_pa follow_pa vss rppd w=1.4u l=85.7u                     $ 16 kohm, same strip as the replica resistor; twice the area of a 1 um strip, 0.17 % sigma; R times C is the settling tail of a full swing
XRPB   gate_pb follow_pb vss rppd w=1.4u l=85.7u
XCPA   gate_pa follow_pa cap_cmim w=18.3u l=18.3u                    $ 0.5 pF, about three times the auxiliary gate load: the bandwidth near ground against the tail
XCPB   gate_pb follow_pb cap_cmim w=18.3u l=18.3u

* shift current sinks, copies of the replica shunt
XSNPA  follow_pa nshift vss vss sg13_hv_nmos w=63u l=2.8u ng=6         $ twice the replica shunt XNSH, finger for finger; 176 um2, its mismatch moves the follower V_SG
XSNPB  follow_pb nshift vss vss sg13_hv_nmos w=63u l=2.8u ng=6

* shift current sources, twice the replica's top shunt XPSH, whose drain
* sits where these drains sit at the switch-over (VDD - V_offP); each source
* gives 2 (I_rep + I(XPCA)), and a double copy of XPCA takes the second term
* back out
* Each source sets its gate through 16 kohm, so its mismatch is a shift error.
* Area takes it down: the master has no headroom for degeneration at ff_hot,
* and a wider drain loads the auxiliary gate and slows the full swing.
XSPPA  gate_pa plift vdd vdd sg13_hv_pmos w=84u l=2.8u ng=12            $ 235 um2, twice the area at the same W/L and V_DSsat
XSPPB  gate_pb plift vdd vdd sg13_hv_pmos w=84u l=2.8u ng=12
XSCPA  gate_pa nbias vss vss sg13_hv_nmos w=5u l=4u ng=1              $ twice XPCA
XSCPB  gate_pb nbias vss vss sg13_hv_nmos w=5u l=4u ng=1

*------------------------------------------------------------------------------
* N-side shift chains (inn to gate_na, inp to gate_nb)
*------------------------------------------------------------------------------
* followers, isolated with the p-well on the source
* Each sits in an isolbox of 16 um by 12.5 um in the layout, its n-isolation
* on vdd. The isolbox is not listed here: the LVS extraction has no isolbox
* device, so its junctions are in neither netlist.
XFNA   vdd    inn    follow_na follow_na sg13_hv_nmos w=60u l=1u ng=6 $ near weak inversion at 30 uA
XFNB   vdd    inp    follow_nb follow_nb sg13_hv_nmos w=60u l=1u ng=6
XIFNA  follow_na nbias vss vss sg13_hv_nmos w=15u l=1u ng=6          $ 30 uA, as the P side
XIFNB  follow_nb nbias vss vss sg13_hv_nmos w=15u l=1u ng=6

* shift resistors, bypassed from the follower source
XRNA   follow_na gate_na vss rppd w=2u l=122.4u                      $ 16 kohm, four times the area of a 1 um strip, 0.12 % sigma
XRNB   follow_nb gate_nb vss rppd w=2u l=122.4u
XCNA   follow_na gate_na cap_cmim w=20u l=20u                        $ 0.6 pF, about five times the auxiliary gate load; the bandwidth near VDD has more margin
XCNB   follow_nb gate_nb cap_cmim w=20u l=20u

* shift current sources, twice the replica shunt XPSC
XSPNA  follow_na pshift vdd vdd sg13_hv_pmos w=90u l=2u ng=12
XSPNB  follow_nb pshift vdd vdd sg13_hv_pmos w=90u l=2u ng=12

* shift current sinks, twice the replica's bottom shunt XNSD, whose drain
* sits where these drains sit at the switch-over (V_offN); each sink takes
* 2 (I_rep + I(XPCD)), and a double copy of XPCD gives the second term back
* An NMOS sink of 60 um2 gave 4 mV of offset sigma at VDD - 0.3 V. The area
* and a 0.1 V source drop cut its share, and the drop fits the master's
* headroom at ff_hot, where the P side has none.
XSNNA  gate_na ndrop sdrop_a vss sg13_hv_nmos w=60u l=4u ng=6           $ 240 um2, four times the area at the same W/L
XSNNB  gate_nb ndrop sdrop_b vss sg13_hv_nmos w=60u l=4u ng=6
XRDNA  sdrop_a vss vss rppd w=8u l=38.5u                               $ 1.25 kohm, 0.1 V at 80 uA, 308 um2 for 0.1 % sigma
XRDNB  sdrop_b vss vss rppd w=8u l=38.5u
XSCNA  gate_na pbias vdd vdd sg13_hv_pmos w=10u l=4u ng=1             $ twice XPCD
XSCNB  gate_nb pbias vdd vdd sg13_hv_pmos w=10u l=4u ng=1

*------------------------------------------------------------------------------
* Replica resistors
*------------------------------------------------------------------------------
* They belong to the supply replicas in bias_network but are placed here, in
* the shift resistor array, so that the four shift resistors and their
* replicas match. Each replica is two shift strips in series and carries half
* the shift current, which saves a third of the replica branch current.
XPRR1  ptop      pmid    vss rppd w=1.4u l=85.7u                     $ same strip as the shift resistors of its side
XPRR2  pmid      pbot    vss rppd w=1.4u l=85.7u
XNRR1  ntop      nmid    vss rppd w=2u l=122.4u
XNRR2  nmid      nbot    vss rppd w=2u l=122.4u

* degeneration of the N-side shunt XNSD, two drop-sink units in series at half
* its current
XRDN1  ndeg      ndeg_m  vss rppd w=8u l=38.5u
XRDN2  ndeg_m    vss     vss rppd w=8u l=38.5u

.ends input_stage
