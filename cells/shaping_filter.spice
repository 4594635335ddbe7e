* Shaping filter

.subckt shaping_filter in out vdd vss

* Drain resonator
* Each inductor is an ideal L with the series resistance of Q 15 at 8 GHz, because the
* kit has no inductor model for ngspice. The three amplifier drains and their wire are
* the resonator's capacitance, so no capacitor of its own is fitted. Both inductors are 6%
* under the first cut's values. In the pulse bench that raised vpp at typ and under mismatch,
* and larger ones lowered it, although an AC run on the idle drain put the first cut's
* passband above the typical output peak.
l1 vdd l1_tap 1.401n   ; 6% under the first cut's 1.49 nH
r1 l1_tap in 4.69   ; Q 15 at 8 GHz

* Coupling
* Any branch added across Cc must carry its own series cap_cmim, because an inductor
* there closes a DC path vdd, L1, L2, vss. Keep the series resonance of such a branch
* outside 0.96 to 1.61 GHz.
xcc in out cap_cmim w=10.68u l=10.68u   ; 0.17 pF, raised from 0.13 pF for vpp; rejection at 5.9 GHz limits it

* Output resonator
l2 out l2_tap 0.434n   ; 6% under the first cut's 0.462 nH
r2 l2_tap vss 1.46   ; Q 15 at 8 GHz
xc2 out vss cap_cmim w=23.06u l=23.06u   ; 0.80 pF, the 100 fF pad is in parallel

.ends shaping_filter
