Trim bench hung in a folder whose name has capitals
===================================================

A clean clone in a temporary folder named with capitals ran the whole sign-off until two trim
runs, at tt and ss_cold, sat at no CPU for 18 minutes; the run was stopped by hand. Their logs
began with "/tmp/ci2.zkcj/wasrel/build/wakeup/wasrel_wakeup.vvp: Unable to open input file." and
then the initial transient solution. A clone in an all-lower-case folder had passed.

Cause
-----

ngspice lower-cases the deck's text, the d_cosim sim_args string with it, so the trim command's
absolute path to the compiled counter named no file. Icarus returned at once, and the shim's
thread then waited on a condition that the simulator thread also waited on (both threads in
pthread_cond_wait under gdb): a hang, not an error. The osc, pd and powerup decks were not hit,
because signoff runs them with the counter behind a link of its own in each run folder.

Fix
---

wasrel/trim.py links counter.vvp in each run folder to the compiled counter and names only the
link in the deck. A test builds the fixture under a root with capitals and checks that the
counter's name is all lower-case. The trim bench, run alone at tt from a copy under
/tmp/CapTest, printed the same figures as before (code 16, 5.173%).
