* PATTERN START
* v(now) is the time and v(start) the third rising clock edge after DONE (or FAIL), both in
* microseconds, for the calibrate and trim benches' B sources of v(now) - v(start). The
* switch follows the time until DONE or FAIL rises, a sequencer delay after an edge, and
* chold then holds it; the floor finds that edge (rising edges at 5 ns + 20 ns k), so steps
* placed 1 ns after it land 1 ns after an edge as in a fixed pattern. A B source's pwl
* extrapolates its end segments, so every pwl of v(now) - v(start) needs points at +-1000 us.
bnow now 0 v = time * 1e6
bhold hold 0 v = 1 - max(v(done), v(fail)) / max(v(vdd), 0.5)
shold now done_time hold 0 zcd_hold
.model zcd_hold sw vt=0.5 vh=0.1 ron=1 roff=1e15
chold done_time 0 1p
bstart start 0 v = 0.005 + 0.02 * (floor((v(done_time) - 0.005) / 0.02) + 3)
