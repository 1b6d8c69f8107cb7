Design notes
============

Failures met while the receiver was designed, each with its cause and the fix that is now in the design or its testbenches.

Slow transients with the well diodes
------------------------------------

The first whole-receiver eye transient at tt took 20 Newton iterations a time step, and 20 ns of it took 42 s. Removing the four p-well to deep n-well diodes of the pixel switches brought it to two iterations a step. ngspice divides the kit's series resistance of that level-3 diode (900 ohm um2) by the unscaled area, so each diode got picoohms in place of 25 ohm, and its inner node was nearly shorted to the pixel. Every deck that runs the core now sets ``rs=900`` on the four well diodes with ``altermod`` before its analyses, which restores the kit's value. The full eye run then took 80 s.
