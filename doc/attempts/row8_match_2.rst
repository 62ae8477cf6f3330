row8_match, attempt 2: wider chain devices
==========================================

The pair's match and don't-care devices were widened from 0.84 um to 1.26 um, within the
pair's pitch (doc/cells.rst, tcam_nand_pair). In ``signoff run signoff/tcam_cells.toml``
the extra-bank row's slowest full match took 1.010 ns at ss. A probe of the extracted
cells made during the change put EVAL to the far chain end at 0.752 ns (0.854 ns before):
the devices conduct 1.5 times better, but every chain node gained diffusion capacitance
(5.8 fF against 4.6 fF at tt), and the far end carries the partial match's gates
(18.3 fF). With 0.75 ns spent in the two half words, P cannot follow within 0.05 ns.
