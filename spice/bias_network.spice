*==============================================================================
* bias_network.spice  Reference, enable, supply replicas, back-end bias
*==============================================================================
* Units: an nbias NMOS w=5u l=1u ng=2 and a pbias PMOS w=10u l=1u ng=2 each
* carry 10 uA. Each replica copies a main pair where it carries half its tail
* current and an auxiliary pair where it carries 15 %, because the summed
* gm is flattest with the auxiliary pair that far off as the main pair comes
* on. Copies sit in wells and on tail copies as the real devices do.
* Each copy stack runs on one whole nbias or pbias finger (about 5.2 to
* 5.9 uA at its drain voltage; a narrower device gave 45 % more than its
* width ratio), and its copy and tail copy are sized to the real device's
* current density at that point, read at tt. The diode copies sit near 0.7 V
* of V_DS against 2.5 to 3.3 V on the pairs and followers, so each is made
* wider than that density by the factor that lowers its V_GS as much as
* drain-induced barrier lowering lowers the real device's (doc/notes/07).
.subckt bias_network vdd vss en ibias enb nbias pbias ncasc pcasc psum nab pab
+ nshift pshift plift ndrop ptop pbot ntop nbot ndeg

*------------------------------------------------------------------------------
* Enable
*------------------------------------------------------------------------------
XENP   enb  en  vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
XENN   enb  en  vss vss sg13_hv_nmos w=1u l=0.5u ng=1

*------------------------------------------------------------------------------
* Reference
*------------------------------------------------------------------------------
XREF   ibias ibias vss vss sg13_hv_nmos w=5u  l=1u  ng=2   $ nbias unit, takes the 10 uA reference
XRSW   nbias en    ibias vss sg13_hv_nmos w=2u  l=0.5u ng=1 $ passes the gate line, carries no current
XRDV   ibias enb   vss   vss sg13_hv_nmos w=2u  l=0.5u ng=1 $ diverts ibias when disabled
XRNO   nbias enb   vss   vss sg13_hv_nmos w=2u  l=0.5u ng=1
XPRC   pbias nbias vss   vss sg13_hv_nmos w=8.6u l=1u ng=4  $ two narrowed units, its drain sits 1.6 V above the diode's
XPRD   pbias pbias vdd   vdd sg13_hv_pmos w=20u l=1u  ng=4   $ two pbias units, so the line recharges its decoupling in time at enable
XPOF   pbias en    vdd   vdd sg13_hv_pmos w=2u  l=0.5u ng=1

*------------------------------------------------------------------------------
* P-side replica: shift = VDD - V_offP(aux P) - V_onN(main N) - V_SG(follower)
*------------------------------------------------------------------------------
* top: two aux P copies under a tail copy, then a third copy as a flipped
* follower, so that node ptop sits one tail drop and one V_SG below VDD
XPTA   pa_q   pbias  vdd    vdd    sg13_hv_pmos w=36.5u l=1u ng=6 $ tail copy at the tail's density at 15 %
XPDA1  pa_m   pa_m   pa_q   pa_q   sg13_hv_pmos w=106.8u l=0.5u ng=12 $ 80.6u at the pair's density at 15 %, 1.33x for V_DS
XPDA2  pa_g   pa_g   pa_m   pa_m   sg13_hv_pmos w=80.64u l=0.5u ng=12 $ level shift for the flipped follower, at the pair's density
XPSA   pa_g   nbias  vss    vss    sg13_hv_nmos w=2.5u l=1u ng=1 $ one nbias finger, 5.6 uA, sets the stack current
XPXA   pa_c   pa_g   ptop   ptop   sg13_hv_pmos w=20.16u l=0.5u ng=3 $ XPDA2's density on XPCA's 1.4 uA, so ptop sits at pa_m
XPCA   pa_c   nbias  vss    vss    sg13_hv_nmos w=2.5u l=4u ng=1  $ long, 1.4 uA: the lift sources carry twice it and XSCPA/B take it back
XPLA   pa_s   pa_c   plift  plift  sg13_hv_pmos w=10u l=1u  ng=2  $ lifts the shunt gate above the loop node
XPLS   pa_s   en     vss    vss    sg13_hv_nmos w=2u  l=0.5u ng=1
XPLB   plift  pbias  vdd    vdd    sg13_hv_pmos w=10u l=1u  ng=2  $ one pbias unit, so plift follows its loop with twice the lift-source gates on it
XPSH   ptop   plift  vdd    vdd    sg13_hv_pmos w=42u l=2.8u ng=6 $ shunt, I_rep + I(XPCA), and master of the P-side lift sources at 1:2
XPFO   plift  en     vdd    vdd    sg13_hv_pmos w=2u  l=0.5u ng=1
XPMA   ptop   pa_c   cap_cmim w=18.2u l=18.2u                      $ 0.5 pF Miller, splits the poles of this three-node loop

* replica resistors XPRR1 and XPRR2 (ptop to pbot) sit in input_stage

* bottom: main N copy on a tail copy, then a follower copy as a flipped follower
XNTB   pb_q   nbias  vss    vss    sg13_hv_nmos w=5.2u l=1u ng=2  $ tail copy at the tail's density at half current
XNDB   pb_d   pb_d   pb_q   vss    sg13_hv_nmos w=19.4u l=1.5u ng=2 $ 16.5u at the pair's density at half current, 1.18x for V_DS
XNSB   pb_d   pbias  vdd    vdd    sg13_hv_pmos w=5u  l=1u  ng=1  $ one pbias finger, 5.3 uA
XPFB   nshift pb_d   pbot   pbot   sg13_hv_pmos w=60u l=1u  ng=6  $ half the P follower at half its 30 uA
XPCB   nshift nbias  vss    vss    sg13_hv_nmos w=7.5u l=1u ng=3
XPIB   pbot   pbias  vdd    vdd    sg13_hv_pmos w=15u l=1u  ng=3  $ returns the follower current, so the shunt carries I_rep
XNSH   pbot   nshift vss    vss    sg13_hv_nmos w=31.5u l=2.8u ng=3 $ shunt, master of the P-side follower sinks at 1:2
XNOF   nshift enb    vss    vss    sg13_hv_nmos w=2u  l=0.5u ng=1
XPCC   nshift vss    cap_cmim w=5u l=5u                              $ 38 fF, loop compensation

*------------------------------------------------------------------------------
* N-side replica: shift = VDD - V_onP(main P) - V_offN(aux N) - V_GS(follower)
*------------------------------------------------------------------------------
* top: main P copy on a tail copy, then an isolated follower copy as a
* flipped follower
XPTC   nc_q   pbias  vdd    vdd    sg13_hv_pmos w=11.3u l=1u ng=2 $ tail copy at the tail's density at half current
XPDC   nc_d   nc_d   nc_q   nc_q   sg13_hv_pmos w=37.7u l=1u  ng=4  $ 36u at the pair's density at half current, 1.05x for V_DS
XNSC   nc_d   nbias  vss    vss    sg13_hv_nmos w=2.5u l=1u ng=1  $ one nbias finger, 5.9 uA
XNFC   pshift nc_d   ntop   ntop   sg13_hv_nmos w=35u l=1u  ng=3  $ half the N follower at half its 30 uA, 1.17x for its 1 V less V_DS
XNBC   ntop   vdd    vss    isolbox w=38.5u l=8u                 $ scaled with XNFC
XPIC   pshift pbias  vdd    vdd    sg13_hv_pmos w=15u l=1u  ng=3
XNIC   ntop   nbias  vss    vss    sg13_hv_nmos w=7.5u l=1u ng=3  $ returns the follower current
XPSC   ntop   pshift vdd    vdd    sg13_hv_pmos w=45u l=2u  ng=6   $ shunt, master of the N-side follower sources at 1:2
XPOC   pshift en     vdd    vdd    sg13_hv_pmos w=2u  l=0.5u ng=1
XNCC   pshift vdd    cap_cmim w=5u l=5u

* replica resistors XNRR1 and XNRR2 (ntop to nbot) and the degeneration of
* XNSD (ndeg to vss) sit in input_stage

* bottom: two aux N copies on a tail copy, then a third copy as a flipped
* follower with a level shift to its shunt
XNTD   nd_q   nbias  vss    vss    sg13_hv_nmos w=18u l=1u  ng=6  $ tail copy at the tail's density at 15 %
XNDD1  nd_m   nd_m   nd_q   vss    sg13_hv_nmos w=96.7u l=1u ng=10 $ 60u at the pair's density at 15 %, 1.61x for V_DS
XNDD2  nd_g   nd_g   nd_m   vss    sg13_hv_nmos w=60u l=1u  ng=10 $ level shift for the flipped follower, at the pair's density
XPSD   nd_g   pbias  vdd    vdd    sg13_hv_pmos w=5u  l=1u  ng=1  $ one pbias finger, 5.2 uA, sets the stack current
XNXD   nd_c   nd_g   nbot   vss    sg13_hv_nmos w=12.2u l=1u ng=2 $ XNDD2's density on XPCD's 1.1 uA, so nbot sits at nd_m
XPCD   nd_c   pbias  vdd    vdd    sg13_hv_pmos w=5u  l=4u  ng=1  $ long, 1.1 uA: the drop sinks carry twice it and XSCNA/B give it back
XNLD   nd_s   nd_c   ndrop  vss    sg13_hv_nmos w=5u  l=1u  ng=1  $ drops the shunt gate below the loop node
XNLS   nd_s   enb    vdd    vdd    sg13_hv_pmos w=4u  l=0.5u ng=1
XNLB   ndrop  nbias  vss    vss    sg13_hv_nmos w=5u  l=1u  ng=2  $ one nbias unit, so ndrop follows its loop with the larger drop-sink gates on it
XNSD   nbot   ndrop  ndeg   vss    sg13_hv_nmos w=30u l=4u  ng=3  $ shunt, I_rep + I(XPCD), and master of the N-side drop sinks at 1:2, degenerated as they are
XNOD   ndrop  enb    vss    vss    sg13_hv_nmos w=2u  l=0.5u ng=1
XNMD   nbot   nd_c   cap_cmim w=18.2u l=18.2u                      $ 0.5 pF Miller

*------------------------------------------------------------------------------
* Back-end bias
*------------------------------------------------------------------------------
* The nbias copies here sit at lower drain voltage than the reference diode
* and give about 9.4 uA, which the PMOS ratios take into account.
* psum, 14:1 reference of the top sources
XMBB1   bb_psum_n   nbias     vss         vss  sg13_hv_nmos  w=5u     l=1u    ng=2    $ one nbias unit, 9.4 uA at its low V_DS
XMBB2   bb_psum_c   ncasc     bb_psum_n   vss  sg13_hv_nmos  w=5u     l=0.5u
XMBB3   psum        en        bb_psum_c   vss  sg13_hv_nmos  w=5u     l=0.5u
XMBB4   bb_psum_s   psum      vdd         vdd  sg13_hv_pmos  w=14u    l=2u    ng=2    $ 2 of the 28 fingers of XM1, XM2
XMBB5   psum        pcasc     bb_psum_s   vdd  sg13_hv_pmos  w=10u    l=0.5u          $ gives XMBB4 the V_DS of the top sources
XMBB6   psum        en        vdd         vdd  sg13_hv_pmos  w=2u     l=0.5u

* pcasc
XMBB7   bb_pcasc_n  nbias     vss         vss  sg13_hv_nmos  w=5u     l=1u    ng=2
XMBB8   bb_pcasc_c  ncasc     bb_pcasc_n  vss  sg13_hv_nmos  w=5u     l=0.5u
XMBB9   pcasc       en        bb_pcasc_c  vss  sg13_hv_nmos  w=5u     l=0.5u
XMBB10  bb_pcasc_s  pcasc     vdd         vdd  sg13_hv_pmos  w=4.5u   l=2u            $ triode drop sets about 0.35 V across the top sources
XMBB11  pcasc       pcasc     bb_pcasc_s  vdd  sg13_hv_pmos  w=10u    l=0.5u          $ density of the top cascodes at 110 uA
XMBB12  pcasc       en        vdd         vdd  sg13_hv_pmos  w=2u     l=0.5u

* ncasc
XMBB13  bb_ncasc_p  pbias     vdd         vdd  sg13_hv_pmos  w=10u    l=1u    ng=2    $ one pbias unit, 10 uA
XMBB14  ncasc       enb       bb_ncasc_p  vdd  sg13_hv_pmos  w=10u    l=0.5u
XMBB15  ncasc       ncasc     bb_ncasc_s  vss  sg13_hv_nmos  w=8u     l=1u            $ density of the bottom cascodes at 125 uA
XMBB16  bb_ncasc_s  ncasc     vss         vss  sg13_hv_nmos  w=1.5u   l=2u            $ triode drop sets the bottom-source V_DS
XMBB17  ncasc       enb       vss         vss  sg13_hv_nmos  w=2u     l=0.5u

* nab, replica stack of the class-AB loop
XMBB18  bb_nab_p    pbias     vdd         vdd  sg13_hv_pmos  w=10u    l=1u    ng=2
XMBB19  nab         enb       bb_nab_p    vdd  sg13_hv_pmos  w=10u    l=0.5u
XMBB20  nab         nab       bb_nab_s    vss  sg13_hv_nmos  w=40u    l=0.5u  ng=4    $ 4 of the 12 fingers of the class-AB NMOS
XMBB21  bb_nab_s    bb_nab_s  vss         vss  sg13_hv_nmos  w=10.8u  l=1u    ng=2    $ 1/22 of the output NMOS, sets Iq
XMBB22  nab         enb       vss         vss  sg13_hv_nmos  w=2u     l=0.5u

* pab, replica stack of the class-AB loop
XMBB23  bb_pab_n    nbias     vss         vss  sg13_hv_nmos  w=5u     l=1u    ng=2
XMBB24  bb_pab_c    ncasc     bb_pab_n    vss  sg13_hv_nmos  w=5u     l=0.5u
XMBB25  pab         en        bb_pab_c    vss  sg13_hv_nmos  w=5u     l=0.5u
XMBB26  bb_pab_s    bb_pab_s  vdd         vdd  sg13_hv_pmos  w=12.2u  l=0.5u  ng=2    $ 1/22 of the output PMOS, sets Iq
XMBB27  pab         pab       bb_pab_s    vdd  sg13_hv_pmos  w=40u    l=0.5u  ng=4    $ 4 of the 12 fingers of the class-AB PMOS
XMBB28  pab         en        vdd         vdd  sg13_hv_pmos  w=2u     l=0.5u

*------------------------------------------------------------------------------
* Wire loads
*------------------------------------------------------------------------------
* 10 fF a line (about 60 um of Metal2 and its vias), drawn as cap_cmim
* w=2.6u l=2.6u. The gate lines run farther and get 20 fF.
XWB1   nbias  vss    cap_cmim w=3.7u l=3.7u
XWB2   pbias  vss    cap_cmim w=3.7u l=3.7u

* Line decoupling. Every full-swing edge couples the tail drains into the
* master lines through their overlap capacitance, about 60 fC on each, and the
* 1 to 2 pF of gates alone let the lines jump by 30 to 45 mV.
XDNB   nbias  vss    cap_cmim w=63u  l=63u                          $ 6 pF, kick under 6 mV
XDPB   vdd    pbias  cap_cmim w=73u  l=73u                          $ 8 pF to vdd, the reference of the P gates
XWB3   nshift vss    cap_cmim w=3.7u l=3.7u
XWB4   pshift vss    cap_cmim w=3.7u l=3.7u
XWB10  plift  vss    cap_cmim w=3.7u l=3.7u
XWB11  ndrop  vss    cap_cmim w=3.7u l=3.7u
XWB5   psum   vss    cap_cmim w=3.7u l=3.7u
XWB6   pcasc  vss    cap_cmim w=3.7u l=3.7u
XWB7   ncasc  vss    cap_cmim w=3.7u l=3.7u
XWB8   nab    vss    cap_cmim w=3.7u l=3.7u
XWB9   pab    vss    cap_cmim w=3.7u l=3.7u
XWR1   ptop   vss    cap_cmim w=2.6u l=2.6u
XWR2   pbot   vss    cap_cmim w=2.6u l=2.6u
XWR3   ntop   vss    cap_cmim w=2.6u l=2.6u
XWR4   nbot   vss    cap_cmim w=2.6u l=2.6u

.ends bias_network
