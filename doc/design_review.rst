Roamac: cases of the second review of the plan
================================================

Cases found by reading the plan and the specification, after the first design review. Each
entry says what the case was, whether it held for the plan, and what the design now does.
Figures are from schematic runs named in the design notes.

1. A bitcell that cannot be overwritten passes the column bench
---------------------------------------------------------------

Held for the plan. The plan's column and settle benches wrote one weight pattern once after the
operating point. A symmetric 6T cell may sit balanced (q = qb) there, and from balance any weak
write wins, so a cell whose access device cannot pull down a stored 1 at a skewed corner would
pass every row and fail on silicon when a second pattern is loaded.

Now: the column and settle benches write the complement of the pattern to all 16 rows first,
then the pattern, so every cell overwrites an opposite stored value at every corner the bench
runs; the row ``overwrite`` (column.weights_written, 16 rows) judges it. The bitcell bench writes
1 over 0, 0 over 1 and 1 over 0 again through the kit-inverter drivers (row ``bitcell_write``).

2. The flow does not time dac and cmp_en against the comparator's half cycle
------------------------------------------------------------------------------

Held for the plan. The comparator fires when clk falls, 2.5 ns after the edge that launches
dac. With 0.15 ns of buffer, 0.1 ns of driver and 1.0 ns of settling, dac must leave the logic
within 1.25 ns of the clock edge, clock tree included; an ordinary output delay is checked
against the next rising edge and would pass a 2.2 ns path. A late cmp_en shortens the decision
in the same way. The co-simulation has no logic delays and shows none of it.

Now: the rule stands in the logic's description (rtl/roamac_sar.sv) and on the pending list for
the flow, which is not built yet: clock-to-output of dac[4:0] at most 1.25 ns, clock tree
included; cmp_en settled before clk falls; an unconstrained output fails the flow.

3. A 5-bit trim with 1.5 mV steps cannot cover the offset range
-----------------------------------------------------------------

Held for the plan. Thirty-one steps of at most 1.5 mV reach +-23 mV, short of 5 sigma of the raw
offset plus the systematic kickback part (+-25 to +-42 mV). A column with a few mV of mismatch
in the direction of the systematic part would run out of trim and raise cal_fail.

Now: the trim unit is larger. The comparator bench gives a 3.1 mV step and +-48 mV range at
ss_cold, a 3.5 mV mid-code step and +-83 mV at ff_hot; a one-sided residual of one step stays
within the offset row's 4 mV at ss_cold (rows ``trim_step`` and ``trim_range``). The offset
bench prints cal_fail for every run, and the row ``trim_covers_ff_hot`` runs it with 10
mismatch samples at ff_hot: none raised cal_fail (trim codes 14 to 16), though the residual
there reached 5.9 mV (0.32 LSB), as the step grows to about 5 mV.

4. Nothing says that the input word must hold through the whole search
------------------------------------------------------------------------

Held for the plan. The row drivers are the input AND compute, with no register, so the word
drives the column until compute falls at the next c0. A word changed after c4 moves the column
between SAR trials and gives a code right for neither word; a bench that holds each word for a
whole frame shows nothing.

Now: the port tables (README, cells/column.sp, rtl/roamac_sar.sv) say that in[15:0] must be
stable from 1 ns before the rising edge that starts c4 until the rising edge that starts the
next c0, and that valid (high in c0) tells the user when to present the next word: in c0 to c3.
The column bench presents each word in c1 and holds it to the next frame's c1.
