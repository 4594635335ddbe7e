* Shaping filter

.subckt shaping_filter in out vdd vss

* Drain resonator
* Each inductor is an ideal L with the series resistance of Q 15 at 8 GHz, because the
* kit has no inductor model for ngspice. The three cascode drains and their wire are the
* resonator's capacitance, so no capacitor of its own is fitted. Both resonators are
* tuned 2.5% lower than in revision 2 (L1 and L2 C2 5% larger). In pulse runs of the
* schematic core on a fixed 1.00 V vring, that moved the upper lobe near 9.7 GHz at typ
* from 10.5 dB to 12.2 dB under the peak and raised vpp at slow_hot and slow_cold by 2 to 3%.
l1 vdd l1_tap 1.471n
r1 l1_tap in 4.93   ; Q 15 at 8 GHz

* Coupling
* Any branch added across Cc must carry its own series cap_cmim, because an inductor
* there closes a DC path vdd, L1, L2, vss. Keep the series resonance of such a branch
* outside 0.96 to 1.61 GHz.
xcc in out cap_cmim w=10.68u l=10.68u   ; 0.17 pF, more coupling lowers the slow_cold rejection

* Output resonator
* The resonator is lowered by a larger C2 and a smaller L2 rather than by L2 alone, which
* gave 0.4 dB more rejection at slow_cold with the same vpp.
l2 out l2_tap 0.41n
r2 l2_tap vss 1.37   ; Q 15 at 8 GHz
xc2 out vss cap_cmim w=24.49u l=24.49u   ; 0.90 pF, the 100 fF pad is in parallel

.ends shaping_filter
