* dll_pd: bang-bang phase detector (paper Fig. 10 / Table 1): two flip-flops and the 1-1 filter
* p1first = phi1 sampled at phi2 rise (phi1 rose first); p2first = phi2 sampled at phi1 rise.
* Each clock reaches the flip-flop D pins through four inverters and the clock pins through two
* (loaded by a small MOS gate); the difference cancels most of the flip-flop setup time, so the
* 'together' window (setup + setup) shrinks to a few ps.
.subckt dll_pd phi1 phi2 en p1first p2first add rmv vdd vss
xd1a phi1 c1b vdd vss dll_inv
xd1b c1b c1d vdd vss dll_inv
xd1x vss c1d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
xd2a phi2 c2b vdd vss dll_inv
xd2b c2b c2d vdd vss dll_inv
xd2x vss c2d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
xe1a phi1 d1b vdd vss dll_inv
xe1b d1b d1c vdd vss dll_inv
xe1c d1c d1e vdd vss dll_inv
xe1d d1e d1d vdd vss dll_inv
xe2a phi2 d2b vdd vss dll_inv
xe2b d2b d2c vdd vss dll_inv
xe2c d2c d2e vdd vss dll_inv
xe2d d2e d2d vdd vss dll_inv
xfa d1d c2d p1first vdd vss dll_ff
xfb d2d c1d p2first vdd vss dll_ff
xl p1first p2first en add rmv vdd vss dll_pdlogic
.ends
