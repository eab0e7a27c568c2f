dip_valid, attempt 2: nfet steering switches alone
==================================================

Circuit: the steering switches' pfets, whose junctions to a well at vdd coupled supply steps
into iout, were removed; the switches are single nfets and CDTA1 ties its inner node to its
output. The release and steer lines have 10 ns edges. Everything else as in the final circuit.

Run: ``signoff sim`` of ``bench/dip.sp`` at tt, ss_cold and ff_hot on a scratch netlist
(schematic), 0, 10 and 20 uA of differential input.

Result: ``dip_valid`` 7.5 to 18.7 uA at tt, 5.4 to 17.1 at ss_cold and 11.0 to 12.8 at
ff_hot. The first-edge error fell from -6.0 to -3.6 uA in 4 ns, but ready still falls 30 to
50 ns after the dip starts (the supply-good replica), and the return edge of the 30 ns dip
catches ready high.
