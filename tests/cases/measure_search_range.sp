measure_search_range test deck: RANGE high after the search
* DONE rises at 20 us; RANGE is read 1 us later, at 21 us. RANGE rises
* 0.5 us after DONE and falls again at 30 us, so a read at the edge of
* DONE or late in the run gets the other value.
Vdone done 0 PWL(0 0 20u 0 20.001u 1.2)
Rdone done 0 1k
Vrange range 0 PWL(0 0 20.5u 0 20.501u 1.2 30u 1.2 30.001u 0)
Rrange range 0 1k
.csparam vdd = 3.3
.csparam vdd_logic = 1.2

.control
set num_threads=1
save v(done) v(range)
tran 10n 40u 0 10n
.include benches/measure/search_range.sp
.endc
.end
