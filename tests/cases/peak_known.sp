* peak_known: benches/measure/peak.ctl over x from 0 to 10 in steps of 0.5, window 1 to 8, run twice with
* the larger peak first in one vector and then in the other. Vector a holds -3 at x = 5 and 9 at x = 9.5
* (outside the window); vector b holds 4 at x = 3. First run (a, b): 4, from b. Second run with a's
* in-window peak at -6 (its magnitude counts): 6, from a.
* expect: pk_first = 4 +- 0.001
* expect: pk_second = 6 +- 0.001
VX x 0 0
R1 x 0 1k
.control
dc vx 0 10 0.5
let peak_x = v(x)
let a = -3 * (v(x) eq 5) + 9 * (v(x) eq 9.5)
let b = 4 * (v(x) eq 3)
set peak_vectors = ( a b )
set peak_from = 1
set peak_to = 8
set peak_figure = pk_first
.endc
.include ../../benches/measure/peak.ctl
.control
let a = -6 * (v(x) eq 5) + 9 * (v(x) eq 9.5)
set peak_figure = pk_second
.endc
.include ../../benches/measure/peak.ctl
.end
