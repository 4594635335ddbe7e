* Shaping filter

.subckt shaping_filter in out vdd vss

* Drain resonator
* Each inductor is an ideal L with the series resistance of Q 15 at 8 GHz, because the
* kit has no inductor model for ngspice.
l1 vdd l1_tap 1.6n   ; with C1 and the buffer drain, resonates near 8 GHz
r1 l1_tap in 5.36   ; Q 15 at 8 GHz
xc1 in vss cap_cmim w=8.11u l=8.11u   ; 0.10 pF

* Coupling with a transmission zero
* Lz and Cz in series across Cc cancel the coupling near 5.4 GHz. Cz blocks the DC path
* vdd, L1, Lz, L2, vss that a bare inductor across Cc would close. The branch's series
* resonance sits at 3.0 GHz, outside 0.96 to 1.61 GHz.
xcc in out cap_cmim w=13.0u l=13.0u   ; 0.256 pF, raised by 1.6 to restore the coupling at 8 GHz
lz in lz_tap 4.91n   ; zero at 5.4 GHz with Cc and Cz
rz lz_tap lz_mid 16.45   ; Q 15 at 8 GHz
xcz lz_mid out cap_cmim w=19.44u l=19.44u   ; 0.57 pF, series resonance with Lz at 3.0 GHz

* Output resonator
l2 out l2_tap 0.54n   ; with C2 and the pad, resonates near 8 GHz
r2 l2_tap vss 1.81   ; Q 15 at 8 GHz
xc2 out vss cap_cmim w=21.86u l=21.86u   ; 0.72 pF, the 100 fF pad is in parallel

.ends shaping_filter
