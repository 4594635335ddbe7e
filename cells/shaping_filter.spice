* Shaping filter
.subckt shaping_filter in out vdd vss

* drain resonator
l1 vdd l1_tap 1.6n
r1 l1_tap in 5.36
xc1 in vss cap_cmim w=8.11u l=8.11u

* coupling
xcc in out cap_cmim w=10.28u l=10.28u

* output resonator
l2 out l2_tap 0.54n
r2 l2_tap vss 1.81
xc2 out vss cap_cmim w=21.86u l=21.86u

.ends shaping_filter
