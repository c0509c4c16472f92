# ccia common-mode phase margin

The first common-mode loop had a 10u/1u error pair without degeneration. stab_ccia at the fast corner gave pm_cm_deg = 43.75 at 105 C, short of the 45 degree limit. Making the pair 3u long changed almost nothing (45.1) because the pair runs in weak inversion, where its gm is set by current alone.

A 10 kOhm rppd resistor is placed in the source of each error-pair device. This cuts the common-mode loop gain by about four and moves its crossover down to about 2 MHz. The least common-mode margin is now 53.9 degrees (fast, -40 C).
