* Shaping filter

.subckt shaping_filter in out vdd vss

* Drain resonator
* Each inductor is an ideal L with the series resistance of Q 15 at 8 GHz, because the
* kit has no inductor model for ngspice.
l1 vdd l1_tap 1.6n   ; with C1 and the buffer drain, resonates near 8 GHz
r1 l1_tap in 5.36   ; Q 15 at 8 GHz
xc1 in vss cap_cmim w=8.11u l=8.11u   ; 0.10 pF

* Coupling
* Any branch added across Cc must carry its own series cap_cmim, because an inductor
* there closes a DC path vdd, L1, L2, vss. Keep the series resonance of such a branch
* outside 0.96 to 1.61 GHz.
xcc in out cap_cmim w=10.28u l=10.28u   ; 0.16 pF, couples the resonators for a passband near 6.8 to 9.8 GHz

* Output resonator
l2 out l2_tap 0.54n   ; with C2 and the pad, resonates near 8 GHz
r2 l2_tap vss 1.81   ; Q 15 at 8 GHz
xc2 out vss cap_cmim w=21.86u l=21.86u   ; 0.72 pF, the 100 fF pad is in parallel

.ends shaping_filter
