# Band search keeps code 1 for a tank below the bank

With the tank 30 band steps slow in the logic bench, every code ran below 2.40 GHz and the search was expected to end on code 0 with cal_fail. It ended on code 1 instead. The ACQUIRE timeout then stepped to code 0 and searched again, and the second search returned to the same place.

Cause: codes 0 and 1 both read 238 in their 256-cycle windows, and the final comparison broke the tie toward the slow code of the pair. That rule is meant for a target between the two codes, where the slow code locks on the steep half of its curve. Past the end of the bank it keeps the code farther from the target.

Fix: a tie keeps the slow code only when the lower code reads fast, so the pair straddles the target. When both codes read slow the faster one is kept, which is code 0 here, and when both read fast the slower one is kept. Cases cal_fail_slow_tank and cal_fail_fast_tank now end on codes 0 and 31 with cal_fail set and no second search.
