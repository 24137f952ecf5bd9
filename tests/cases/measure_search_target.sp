measure_search_target test deck: half taps 4 mV apart from 0.8320 V
* Half tap k sits at 0.832 + 0.004 k V, so half tap 14 (0.888 V) is the
* nearest to the 0.890 V target, 2 mV below it, and half tap 15 (0.892 V)
* is 2.5 mV above it. VTEST goes 0.35 mV from half tap 14 toward the
* target, above it, and the nearest code is 15.
.subckt measure_ladder
V0 tap0h 0 0.832
V1 tap1h 0 0.836
V2 tap2h 0 0.840
V3 tap3h 0 0.844
V4 tap4h 0 0.848
V5 tap5h 0 0.852
V6 tap6h 0 0.856
V7 tap7h 0 0.860
V8 tap8h 0 0.864
V9 tap9h 0 0.868
V10 tap10h 0 0.872
V11 tap11h 0 0.876
V12 tap12h 0 0.880
V13 tap13h 0 0.884
V14 tap14h 0 0.888
V15 tap15h 0 0.8925
V16 tap16h 0 0.896
V17 tap17h 0 0.900
V18 tap18h 0 0.904
V19 tap19h 0 0.908
V20 tap20h 0 0.912
V21 tap21h 0 0.916
V22 tap22h 0 0.920
V23 tap23h 0 0.924
V24 tap24h 0 0.928
V25 tap25h 0 0.932
V26 tap26h 0 0.936
V27 tap27h 0 0.940
V28 tap28h 0 0.944
V29 tap29h 0 0.948
V30 tap30h 0 0.952
.ends measure_ladder
.subckt measure_dut
Xladder measure_ladder
.ends measure_dut
Xdut measure_dut
.csparam vref_target = 0.890

.control
set num_threads=1
op
.include benches/measure/search_target.sp
echo "expected_variable = $expected"
.endc
.end
