Comparator threshold at env 0.15 V, for the mismatch samples
.param level_count=1
.include comparator.inc

.control
let win_015 = wins[0] gt 0
let threshold_015_mv = threshold[0]
let decision_ps = decision[0]
print win_015 threshold_015_mv decision_ps

* CPU time of the run
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
