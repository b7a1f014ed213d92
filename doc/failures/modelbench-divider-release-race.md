# modelbench: the divider's setup after reset could not be swept to zero

**What broke.** `div.sp` first released div_rst at 40 down to 0 ps before a clock rise, eight
releases in one transient. ngspice stopped ("Timestep too small", trouble with node vrst#branch)
at a release 24 ps before the rise, and again with releases 80 to 38 ps before it, at the clock
edge following a release. (Runs: the model bench's divider run at tt, three attempts, on the tree before commit 4ea9220.)

**Cause.** A release close to an input edge is a race in the TSPC cells; the several releases of
one transient also put the sources' breakpoints close together. In the product the divider is
released with the ring, whose first fb edge comes ring_start_ps + ring_start_per T after the
release (about 60 to 100 ps), so the race is never met.

**Fix.** One release, 25 ps before the ideal clock's rise (DIV_REL in benches/model.py): the run
checks that the following fb rise (behind outbuf) is counted, and reports `div_setup_ps` as the
time from the release to that rise: an upper bound on the true setup, not a measured boundary.
The model then counts any fb rise later than that after the release; the ring's first rise comes
ring_start_ps + ring_start_per T after its release (about 55 ps at 4.5 GHz at tt), so the bound
must stay under it (a 40 ps release gave 54 ps at tt, too close; 25 ps gives about 40 ps).
