* Shaping filter testbench

.param ring=8.3e9 burst_start=1n burst=450p edge=20p idrain=4m

* supply and filter
vsupply supply 0 {vdd}
xfilter drain rfout supply 0 shaping_filter

* buffer drain
vgate gate 0 pwl(0 0 {burst_start} 0 {burst_start+edge} 1 {burst_start+burst-edge} 1 {burst_start+burst} 0)
bdrain drain 0 i={idrain*v(gate)*(1+sin(2*pi*ring*(time-burst_start)))}
cdrain drain 0 30f
iprobe drain 0 dc 0 ac 1

* pad and load
cpad rfout 0 100f
rload rfout 0 50

.option method=gear reltol=1e-4

.control
set wr_singlescale
set numdgt=10

echo "shaping_filter_tb: operating point"
op
print i(vsupply)
wrdata filter_op.txt i(vsupply)

echo "shaping_filter_tb: ac sweep"
ac lin 1451 0.5g 15g
wrdata filter_ac.txt vm(rfout) vp(rfout)

foreach frequency 6.0e9 6.5e9 7.0e9 7.5e9 8.3e9 9.0e9 10.0e9 11.0e9
  echo "shaping_filter_tb: burst at $frequency Hz"
  alterparam ring=$frequency
  reset
  tran 1p 12n 0 1p
  wrdata filter_tran_{$frequency}.txt v(rfout) i(vsupply) v(gate)
end

echo "shaping_filter_tb: done"
.endc
