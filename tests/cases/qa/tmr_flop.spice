* Three copies of one master-slave flip-flop and a mirror majority stage on their outputs, for the
* QA.VOTER tests (qa/tests/voter.test), which move the voter's gates. Written for the tests.
* Copy k: input inverter dnk; master mk/mbk, transmission gate on while CLK = 0, clocked-inverter
* feedback on while CLK = 1; slave sk/sbk, on while CLK = 1, feedback while CLK = 0; qk = !sk, qnk = !sbk.
.subckt T CLK D Q VDD VSS
* CLK buffers, shared: cn = !CLK, cp = CLK
XNCN cn CLK VSS VSS sg13_hv_nmos w=0.42u l=0.45u
XPCN cn CLK VDD VDD sg13_hv_pmos w=0.84u l=0.4u
XNCP cp cn VSS VSS sg13_hv_nmos w=0.42u l=0.45u
XPCP cp cn VDD VDD sg13_hv_pmos w=0.84u l=0.4u
* copy 1
XND1 dn1 D VSS VSS sg13_hv_nmos w=0.84u l=0.45u
XPD1 dn1 D VDD VDD sg13_hv_pmos w=1.68u l=0.4u
XNMT1 m1 cn dn1 VSS sg13_hv_nmos w=0.84u l=0.45u
XPMT1 m1 cp dn1 VDD sg13_hv_pmos w=1.68u l=0.4u
XNMF1 mb1 m1 VSS VSS sg13_hv_nmos w=0.42u l=0.45u
XPMF1 mb1 m1 VDD VDD sg13_hv_pmos w=0.84u l=0.4u
XNMC1 m1 cp mn1 VSS sg13_hv_nmos w=0.42u l=0.45u
XNMH1 mn1 mb1 VSS VSS sg13_hv_nmos w=0.42u l=0.45u
XPMC1 m1 cn mp1 VDD sg13_hv_pmos w=0.84u l=0.4u
XPMH1 mp1 mb1 VDD VDD sg13_hv_pmos w=0.84u l=0.4u
XNSD1 sd1 mb1 VSS VSS sg13_hv_nmos w=0.84u l=0.45u
XPSD1 sd1 mb1 VDD VDD sg13_hv_pmos w=1.68u l=0.4u
XNST1 s1 cp sd1 VSS sg13_hv_nmos w=0.84u l=0.45u
XPST1 s1 cn sd1 VDD sg13_hv_pmos w=1.68u l=0.4u
XNSF1 sb1 s1 VSS VSS sg13_hv_nmos w=0.42u l=0.45u
XPSF1 sb1 s1 VDD VDD sg13_hv_pmos w=0.84u l=0.4u
XNSC1 s1 cn sn1 VSS sg13_hv_nmos w=0.42u l=0.45u
XNSH1 sn1 sb1 VSS VSS sg13_hv_nmos w=0.42u l=0.45u
XPSC1 s1 cp sp1 VDD sg13_hv_pmos w=0.84u l=0.4u
XPSH1 sp1 sb1 VDD VDD sg13_hv_pmos w=0.84u l=0.4u
XNQ1 q1 s1 VSS VSS sg13_hv_nmos w=0.84u l=0.45u
XPQ1 q1 s1 VDD VDD sg13_hv_pmos w=1.68u l=0.4u
XNQN1 qn1 sb1 VSS VSS sg13_hv_nmos w=0.84u l=0.45u
XPQN1 qn1 sb1 VDD VDD sg13_hv_pmos w=1.68u l=0.4u
* copy 2
XND2 dn2 D VSS VSS sg13_hv_nmos w=0.84u l=0.45u
XPD2 dn2 D VDD VDD sg13_hv_pmos w=1.68u l=0.4u
XNMT2 m2 cn dn2 VSS sg13_hv_nmos w=0.84u l=0.45u
XPMT2 m2 cp dn2 VDD sg13_hv_pmos w=1.68u l=0.4u
XNMF2 mb2 m2 VSS VSS sg13_hv_nmos w=0.42u l=0.45u
XPMF2 mb2 m2 VDD VDD sg13_hv_pmos w=0.84u l=0.4u
XNMC2 m2 cp mn2 VSS sg13_hv_nmos w=0.42u l=0.45u
XNMH2 mn2 mb2 VSS VSS sg13_hv_nmos w=0.42u l=0.45u
XPMC2 m2 cn mp2 VDD sg13_hv_pmos w=0.84u l=0.4u
XPMH2 mp2 mb2 VDD VDD sg13_hv_pmos w=0.84u l=0.4u
XNSD2 sd2 mb2 VSS VSS sg13_hv_nmos w=0.84u l=0.45u
XPSD2 sd2 mb2 VDD VDD sg13_hv_pmos w=1.68u l=0.4u
XNST2 s2 cp sd2 VSS sg13_hv_nmos w=0.84u l=0.45u
XPST2 s2 cn sd2 VDD sg13_hv_pmos w=1.68u l=0.4u
XNSF2 sb2 s2 VSS VSS sg13_hv_nmos w=0.42u l=0.45u
XPSF2 sb2 s2 VDD VDD sg13_hv_pmos w=0.84u l=0.4u
XNSC2 s2 cn sn2 VSS sg13_hv_nmos w=0.42u l=0.45u
XNSH2 sn2 sb2 VSS VSS sg13_hv_nmos w=0.42u l=0.45u
XPSC2 s2 cp sp2 VDD sg13_hv_pmos w=0.84u l=0.4u
XPSH2 sp2 sb2 VDD VDD sg13_hv_pmos w=0.84u l=0.4u
XNQ2 q2 s2 VSS VSS sg13_hv_nmos w=0.84u l=0.45u
XPQ2 q2 s2 VDD VDD sg13_hv_pmos w=1.68u l=0.4u
XNQN2 qn2 sb2 VSS VSS sg13_hv_nmos w=0.84u l=0.45u
XPQN2 qn2 sb2 VDD VDD sg13_hv_pmos w=1.68u l=0.4u
* copy 3
XND3 dn3 D VSS VSS sg13_hv_nmos w=0.84u l=0.45u
XPD3 dn3 D VDD VDD sg13_hv_pmos w=1.68u l=0.4u
XNMT3 m3 cn dn3 VSS sg13_hv_nmos w=0.84u l=0.45u
XPMT3 m3 cp dn3 VDD sg13_hv_pmos w=1.68u l=0.4u
XNMF3 mb3 m3 VSS VSS sg13_hv_nmos w=0.42u l=0.45u
XPMF3 mb3 m3 VDD VDD sg13_hv_pmos w=0.84u l=0.4u
XNMC3 m3 cp mn3 VSS sg13_hv_nmos w=0.42u l=0.45u
XNMH3 mn3 mb3 VSS VSS sg13_hv_nmos w=0.42u l=0.45u
XPMC3 m3 cn mp3 VDD sg13_hv_pmos w=0.84u l=0.4u
XPMH3 mp3 mb3 VDD VDD sg13_hv_pmos w=0.84u l=0.4u
XNSD3 sd3 mb3 VSS VSS sg13_hv_nmos w=0.84u l=0.45u
XPSD3 sd3 mb3 VDD VDD sg13_hv_pmos w=1.68u l=0.4u
XNST3 s3 cp sd3 VSS sg13_hv_nmos w=0.84u l=0.45u
XPST3 s3 cn sd3 VDD sg13_hv_pmos w=1.68u l=0.4u
XNSF3 sb3 s3 VSS VSS sg13_hv_nmos w=0.42u l=0.45u
XPSF3 sb3 s3 VDD VDD sg13_hv_pmos w=0.84u l=0.4u
XNSC3 s3 cn sn3 VSS sg13_hv_nmos w=0.42u l=0.45u
XNSH3 sn3 sb3 VSS VSS sg13_hv_nmos w=0.42u l=0.45u
XPSC3 s3 cp sp3 VDD sg13_hv_pmos w=0.84u l=0.4u
XPSH3 sp3 sb3 VDD VDD sg13_hv_pmos w=0.84u l=0.4u
XNQ3 q3 s3 VSS VSS sg13_hv_nmos w=0.84u l=0.45u
XPQ3 q3 s3 VDD VDD sg13_hv_pmos w=1.68u l=0.4u
XNQN3 qn3 sb3 VSS VSS sg13_hv_nmos w=0.84u l=0.45u
XPQN3 qn3 sb3 VDD VDD sg13_hv_pmos w=1.68u l=0.4u
* voter: yb = !(A B + C (A + B)) with A = q1, B = q2, C = q3, mirror circuit as in HVMAJ3; Q = !yb
XNA1 n1 q1 VSS VSS sg13_hv_nmos w=0.84u l=0.45u
XNB1 n1 q2 VSS VSS sg13_hv_nmos w=0.84u l=0.45u
XNC1 yb q3 n1 VSS sg13_hv_nmos w=0.84u l=0.45u
XNA2 n2 q1 VSS VSS sg13_hv_nmos w=0.84u l=0.45u
XNB2 yb q2 n2 VSS sg13_hv_nmos w=0.84u l=0.45u
XPA1 p1 q1 VDD VDD sg13_hv_pmos w=1.68u l=0.4u
XPB1 p1 q2 VDD VDD sg13_hv_pmos w=1.68u l=0.4u
XPC1 yb q3 p1 VDD sg13_hv_pmos w=1.68u l=0.4u
XPA2 p2 q1 VDD VDD sg13_hv_pmos w=1.68u l=0.4u
XPB2 yb q2 p2 VDD sg13_hv_pmos w=1.68u l=0.4u
XNY Q yb VSS VSS sg13_hv_nmos w=0.84u l=0.45u
XPY Q yb VDD VDD sg13_hv_pmos w=1.68u l=0.4u
.ends T
