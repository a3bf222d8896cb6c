Latch bench CPU time
====================

The latch bench takes 8 s (tt) to 10 s (ss_cold) of CPU a mismatch sample,
against a budget of 5 s. Almost all of it is device evaluation for the clock
driver, one ``kd_lds`` and its switch over 16 write phases at 200 MHz (about
24000 Newton iterations). A 100 ps output step and starting the count at the
first falling clock edge brought it down from 11 s. The rest of the clock
load is already represented by kit gates rather than cells.
