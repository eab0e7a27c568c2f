dip_valid, attempt 1: a latched ready and transmission-gate steering
=====================================================================

Circuit: ready falls one gate after good and a restart latch holds it low until the settle
timer has run again; CDTA2's xp copy is steered between iout and vret by transmission gates
(nfet W = 10, pfet W = 30 in a well at vdd), released 20 ns after ready.

Run: ``signoff sim`` of ``bench/dip.sp`` at tt on a scratch netlist of the enable and mirrors
(schematic), 0, 10 and 20 uA of differential input.

Result: ``dip_valid`` 6.4 to 10.6 uA against 1 uA. The output moved by -4.9 uA within 1 ns of
the start of the 10 ns supply edge, and ready fell 41 ns after it, just as the supply returned,
with the output up to 10.6 uA off.
