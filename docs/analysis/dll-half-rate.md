# The DLL at half rate (issue 4, session 4)

The chain now carries the half-rate clock (period 2T = 2.56 ns, every edge an event; docs/analysis/
half-rate-clock.md). This note is how gen/dll was reworked for it and what the trial runs showed. All runs:
schematic view, the clkchain16 fixture (16 elements on their own dcell_bias) driven by an ideal half-rate
differential clock through its input element, tb_dll_lock from vctl = 0 V with a 25 ns reset, 350 ns,
gear integration, max step 20 ps (scratch runs of the bench, not kept; the final runs are in
gen/dll/datasheet.md).

## Static chain at half rate (tb_dll_chain, measured)

The chain no longer stops: tauC runs to ~520 ps at tt and ss_m20 with 0.4-0.6 V of tap16 swing (at full
rate it stopped 30-50 ps past 320 ps). tauC = 320 ps at vctl 0.856 V (tt), 0.662 V (ss_m20), 1.065 V
(ff_85, swing 0.28 V). d tauC / d vctl near lock: 1.7 (tt), 1.8 (ss_m20), 1.2 (ff_85) ps/mV.

## What decided the design

1. **Reference = the chain's own tap0** (the core exports it). The DLL port list is now
   `vdd vss rst tap0_p tap0_n tap4_p tap4_n tap16_p tap16_n vctl locked` (ck_ref and tap2 are gone). With a
   twin on the DLL's bias the twin's edges moved 5-16 ps against tap0 whenever the biases moved.
2. **Odd multiples are traps.** 16 tauC = 3T or 5T puts tap16's rising edge on tap0's falling edge; with
   50 % duty both detector flip-flops sample a moving edge and read 1-1 or 0-0 (no action). One trial
   (medium gear pushed past 400 ps by the chain's lag) sat at tauC = 405.9 ps (5.07 T) with vctl constant
   to 0.1 mV for 200 ns. Another ran on to 16 tauC = 6T (449.7 ps, harmonic 6). The fine detector must
   therefore only ever see tauC within (240, 400) ps.
3. **The chain's replica bias is slow**, and it decides everything about the coarse loop. A vctl step moves
   ~60 % of the delay at once; the rest follows in 10-20 ns (tb_dll_edges step 0.60 -> 0.66 V at ss_m20:
   16 tauC still 134 ps short 28 ns after the step). After a start from a rail the chain's vbn slews for
   ~100 ns at ss_m20 (0.94-0.99 V at 55-60 ns, where the DLL's own bias already sat at 0.74 V).
   Every scheme that took its coarse decisions from the chain's taps ran vctl past the lock:

   | coarse scheme (trial) | result |
   |---|---|
   | bang-bang 60 units on tap4 vs tap0 fall, exit 4 inverters early | ss_m20: coarse left at tauC 295 (dynamic) with the settled value ~370 ps; the chain went on past 5T |
   | pump proportional to the phase error (t4 high and tap0 fall not yet come) | ss_m20 overshoot to 355 ps; ff_85 stalled at 294 ps: below ~100 ps the 60 steering gates' charge injection outweighed the pumped charge (vctl fell ~1 mV per decision) |
   | bang-bang with a 'far' threshold 8 inverters earlier | ss_m20 peak 332 ps, ff_85 peak 368 ps (inverter delays shrink at ff, the lag does not) |
   | 'far' from 3 extra DLL dcells (tap 5.5) | ss_m20 trapped at 5T (405.9 ps) |
   | 'far' / 'very far' from a replica line on the DLL's own dcell_bias | ss_m20 ran to 6T: the DLL's bias lags as much as the chain's |

   Kept: **a pre-lock on a replica line with its own fast bias** (dll_rbias: the dcell_bias topology with a
   4x OTA tail and a quarter of the compensation cap). Its line of 12 dcells from the reference buffer
   follows vctl within ~5-10 ns (same step: settled in ~10 ns, ~15 % overshoot). A detector on 8 dcells
   (4 tauC) against tap0's fall holds vctl at the settled 4 tauC = T on the medium pump; 'far' (10 dcells)
   and 'very far' (12) add 15 and 45 coarse units for the long ramp. The chain is only watched: coarse ends
   when the chain's own tap4 (delayed 2 inverters) reaches tap0's fall, i.e. when the chain has caught up.
   **Guard.** The first long form (pre-lock, no guard) passed at tt from all four starts (lock in 85-136
   periods T, tauC 319.9 ps, |16 tauC - 4T| <= 1.3 ps, dither <= 0.59 ps) and at ss_m20 from the low rail
   (77 periods, 319.9 ps, 1.7 ps, 0.61 ps), but from the high rail at ss_m20 the chain's bias needed ~90 ns
   to come up; its first (garbled) edges ended the coarse gear at 92 ns, the medium gear then pulled vctl
   down on garbage and the loop sat at 3T (tauC 242.9 ps, dither 0.004 ps: the trap of point 2). Now the
   gear latches are held reset while the replica line says the settled tauC is below ~270 ps ('far') or
   above ~380 ps ('slow': 8 dcells not yet risen 6 inverters after tap0's fall), so any gear change taken
   on a chain that is not up falls back to the pre-lock.
4. **Detector inputs must carry equal loads.** The strobe gate on ref_r / ref_f (an and3 input) moved the
   fine lock by +37 ps at tap16 (tauC 322.3 ps at ss_m20) and the coarse hand-over past T; the pre-lock's
   clock line with two flip-flop clocks on it held vctl 30-40 ps of tauC slow. Every compared converter
   output now drives one detector input and one inverter.
5. **Fine step and matching.** A full unit (0.5 uA for ~1 ns into 2.5 pF) gave 1.8 ps pp dither at ss_m20
   (the chain's lag stretches the bang-bang limit cycle). Half a unit with single L = 1 um devices pumped up :
   down = 1 : 2-4 and the loop settled 24 ps (at tap16) early at ff_85 on that asymmetry; two L = 0.5 um
   devices in series (dll_cpfine) match within 1-50 % over the corners (tb_dll_cp).
6. **Loop capacitor**: pfet_01v8_lvt alone collapses above ~0.8 V at tt (3.85 fF/um2 at 0.86 V); the
   nfet_01v8_lvt cap to vss holds 6.8-7.5 fF/um2 over 0.6-1.1 V at every corner (scratch C-V, 25 um2).
   225 um2 of each: 5.5-5.7 fF/um2 at the lock points.
7. **Bench clock**: a pulse source made ngspice abort near 130 ns ('timestep too small' at one of its
   edges, the abort of dll-coarse-offset.md section 5); a tanh-of-sine source has no breakpoints.

## Open points

- The fixture's lag is the core's lag: the chain's dcell_bias (issue 3) settles in 10-20 ns and slews for
  ~100 ns after a rail start at ss_m20. A faster chain bias would shorten every lock.
- The replica line, its bias and three more converters cost current (12 dcells, 3 lsbufs, 3 dll_cvt);
  they could be switched off once fine1 is set.
- The detector's dead zone was measured at 781.25 MHz (a flip-flop property); no mismatch run yet.

## Final long form (gen/dll/datasheet.md, commit 325bdac)

`python -m gen.dll.measure --long` (UE_JOBS=2, 4476 s wall): 4 starts (both rails, points favouring 2T and
6T) per corner, 380 ns, max step 20 ps.

| corner | harmonic locks | lock periods (worst) | mean tauC (worst) | static phase error (worst) | dither pp (worst) |
|---|---|---|---|---|---|
| tt | 0 | 135 | 319.8 ps | 3.2 ps | 1.04 ps (high rail, still settling; others 0.42-0.60) |
| ss_m20 | 0 | 152 | 319.9 ps | 1.9 ps | 0.67 ps |
| ff_85 | 4 (no start locks) | - | 302.0-302.6 ps (pre-lock hold) | - | - |

ff_85 fails: the pre-lock holds the settled tauC at ~302 ps (the replica line runs ~18 ps slower than the
chain there) and the gear change needs 4 tauC >= T - 2 inverter delays (~307 ps): the chain never gets
there. The next step is the gear change 4 inverter delays early (trial in the report of this session).
