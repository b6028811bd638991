*==============================================================================
* compensation.spice  Miller capacitors with nulling resistors
*==============================================================================
.subckt compensation out cp cn vss

* Wire cp to gate_p and cn to gate_n. The rppd bodies sit on the substrate.

* branch to gate_p
XC1  out     cp_mid  cap_cmim  w=25.9u  l=25.9u  $ 1.0 pF, both together set 50 MHz at 0.63 mS
XR1  cp_mid  cp      vss rppd  w=0.5u   l=3.6u   $ 2.0 kohm, zero lift with wcs passives against margin with bcs

* branch to gate_n
XC2  out     cn_mid  cap_cmim  w=25.9u  l=25.9u
XR2  cn_mid  cn      vss rppd  w=0.5u   l=3.6u

.ends compensation
