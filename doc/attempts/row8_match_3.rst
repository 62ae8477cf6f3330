row8_match, attempt 3: another partial match
============================================

The partial match's NOR loads the chain end with its wide pMOS gates. In a netlist probe
at ss, on extracted pairs with 1.26 um chain devices, the extracted repeater and starter,
and the partial match as a netlist, the NOR was replaced by an inverter on each chain end
(pMOS 0.84, 1.26 or 1.68 um over nMOS 0.42 um, which also drives the keeper), a NAND of
the two inverted ends and an output inverter. EVAL to P took 0.952 to 0.975 ns against
0.964 ns with the extracted NOR partial match in the same probe: the chain end falls
slightly earlier, and the two extra stages take it back. The probe was not kept.

The three attempts show that 0.8 ns at ss needs a shorter chain than the architecture's
8-cell block with one repeater; the row stays printed as unmet with its best figure,
1.010 ns.
