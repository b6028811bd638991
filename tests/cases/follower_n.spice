*==============================================================================
* follower_n.spice  Isolated N follower with its current sink
*==============================================================================
.subckt follower_n vdd vss inn nbias follow_na

* XFNA sits in an isolbox of 16 um by 12.5 um, its n-isolation on vdd; the
* LVS extraction has no isolbox device, so it is not listed (as in input_stage)

XFNA   vdd    inn    follow_na follow_na sg13_hv_nmos w=60u l=1u ng=6 $ weak inversion at 15 uA
XIFNA  follow_na nbias vss vss sg13_hv_nmos w=7.5u l=1u ng=3         $ 15 uA

.ends follower_n
