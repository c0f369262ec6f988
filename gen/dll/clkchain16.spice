* clkchain16: the DLL's bench fixture, a 16-element clock chain (2 dcells per element) with its own
* replica bias on vctl, carrying the half-rate clock (period 2T = 2.56 ns, every edge an event T apart).
* ckp/ckn (a full-swing differential half-rate clock from the bench, standing for the core's divider) drive
* the input element whose output is tap0; tap0, tap4 and tap16 each see two cell inputs of load (next
* element or dummy, plus the DLL buffer), the other taps one (the next element).
.subckt clkchain16 ckp ckn vctl tap0_p tap0_n tap4_p tap4_n tap16_p tap16_n vdd vss
xbias vctl vbn vdd vss dcell_bias
xe0a ckp ckn vbn vctl m0p m0n vdd vss dcell
xe0b m0p m0n vbn vctl tap0_p tap0_n vdd vss dcell
xe1a tap0_p tap0_n vbn vctl m1p m1n vdd vss dcell
xe1b m1p m1n vbn vctl t1_p t1_n vdd vss dcell
xe2a t1_p t1_n vbn vctl m2p m2n vdd vss dcell
xe2b m2p m2n vbn vctl t2_p t2_n vdd vss dcell
xe3a t2_p t2_n vbn vctl m3p m3n vdd vss dcell
xe3b m3p m3n vbn vctl t3_p t3_n vdd vss dcell
xe4a t3_p t3_n vbn vctl m4p m4n vdd vss dcell
xe4b m4p m4n vbn vctl tap4_p tap4_n vdd vss dcell
xe5a tap4_p tap4_n vbn vctl m5p m5n vdd vss dcell
xe5b m5p m5n vbn vctl t5_p t5_n vdd vss dcell
xe6a t5_p t5_n vbn vctl m6p m6n vdd vss dcell
xe6b m6p m6n vbn vctl t6_p t6_n vdd vss dcell
xe7a t6_p t6_n vbn vctl m7p m7n vdd vss dcell
xe7b m7p m7n vbn vctl t7_p t7_n vdd vss dcell
xe8a t7_p t7_n vbn vctl m8p m8n vdd vss dcell
xe8b m8p m8n vbn vctl t8_p t8_n vdd vss dcell
xe9a t8_p t8_n vbn vctl m9p m9n vdd vss dcell
xe9b m9p m9n vbn vctl t9_p t9_n vdd vss dcell
xe10a t9_p t9_n vbn vctl m10p m10n vdd vss dcell
xe10b m10p m10n vbn vctl t10_p t10_n vdd vss dcell
xe11a t10_p t10_n vbn vctl m11p m11n vdd vss dcell
xe11b m11p m11n vbn vctl t11_p t11_n vdd vss dcell
xe12a t11_p t11_n vbn vctl m12p m12n vdd vss dcell
xe12b m12p m12n vbn vctl t12_p t12_n vdd vss dcell
xe13a t12_p t12_n vbn vctl m13p m13n vdd vss dcell
xe13b m13p m13n vbn vctl t13_p t13_n vdd vss dcell
xe14a t13_p t13_n vbn vctl m14p m14n vdd vss dcell
xe14b m14p m14n vbn vctl t14_p t14_n vdd vss dcell
xe15a t14_p t14_n vbn vctl m15p m15n vdd vss dcell
xe15b m15p m15n vbn vctl t15_p t15_n vdd vss dcell
xe16a t15_p t15_n vbn vctl m16p m16n vdd vss dcell
xe16b m16p m16n vbn vctl tap16_p tap16_n vdd vss dcell
xd16 tap16_p tap16_n vbn vctl d16p d16n vdd vss dcell
.ends
