Design review cases
===================

These are the cases of the second review of the plan that held when simulated. Each gives the
case in brief, the run that showed it, and what the project does about it.

Reset row without a working switch
----------------------------------

The reset row is meant to start from a 400 mVpp detection, but the plan set no level at the
reset edge and checked none. A block that leaks its charge between the sampling instant and the
reset edge then meets the row with a switch that never turns on.

The run ``signoff sim signoff/sky130.toml reset --schematic --corner tt,ss,ff,sf,fs --at push_gain=0``
on a copy of the repository with ``tests/faults/dead_reset.patch`` applied shows it. With the
strong echo alone and the switch's gate on vss, the output is 80 to 174 mV at the reset edge,
never 400 mV, and 20 ns later it has leaked to 7.6 mV at ss and 14.4 mV at sf, under the 20 mV
limit.

The reset bench now adds a bench current that pushes the differential output up to about 450 mV
between the sampling instant and the reset edge. It prints the level at the edge as ``edge_mv``
and prints no ``after_mv`` when that level is under 400 mV, so the row then has no value and
fails. The planted fault ``dead_reset`` ties the switch's gate to vss in the circuit table that
both the schematic and the layout read, and the sign-off must miss ``spec:reset`` with it.

Offset bound taken from the aligned charge
------------------------------------------

The bound on the offset current that the load-window study starts from uses the charge of an
aligned echo. The offset row has the echo 2 ns early or late. For two triangular envelopes 4 ns
wide, the integral of their product is 4/3 ns when aligned and 1/3 ns when 2 ns apart, so a
linear multiplier keeps a quarter of the charge, and ideal hard switching keeps half. The bound
for the offset row is therefore up to four times tighter than the plan's figure.

In the sign-off run named in the SKY130 report, the extracted detect bench at tt gives 17.3 mV
for the early echo and 17.1 mV for the late one, against 54.2 mV aligned. The present design thus
keeps 0.32 of the aligned detection, between the quarter and the half.

The load-window study is not built yet. Its entry in ``signoff/pending`` carries the rule: the
bound takes the smaller of the early and late echo charges, computed with the quad's simulated
switching curve, each with its own delay to the sampling instant.
