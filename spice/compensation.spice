*==============================================================================
* compensation.spice  Miller capacitors with nulling resistors
*==============================================================================
.subckt compensation out cp cn vss

* Wire cp to gate_p and cn to gate_n. The rppd bodies sit on the substrate.

* branch to gate_p
XC1  out     cp_mid  cap_cmim  w=27.2u  l=27.2u  $ 1.1 pF, both together set 46 MHz at 0.63 mS and 60 deg at the fast switch-overs
XR1  cp_mid  cp      vss rppd  w=0.5u   l=3.6u   $ 2.0 kohm, zero lift with wcs passives against margin with bcs

* branch to gate_n
XC2  out     cn_mid  cap_cmim  w=27.2u  l=27.2u
XR2  cn_mid  cn      vss rppd  w=0.5u   l=3.6u

.ends compensation
