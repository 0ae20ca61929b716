# $countones of a concatenation in Icarus 13

The controller's protocol testbench first checked that at most one select is
high with `$countones({sel_vref, sel_vbe1, sel_ptat})`, and flagged failures on
a correct controller.

Cause: Icarus Verilog 13 returns a wrong count for a concatenation. A
three-line check prints 8 for `$countones({1'b1, 1'b0, 1'b0})` and 1 for the
same bits held in a 3-bit vector.

Fix: the testbench adds the selects as integers. Any later use of
`$countones` in rtl/ goes through a sized vector, or is checked the same way.
