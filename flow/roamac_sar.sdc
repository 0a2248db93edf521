# ---- CLOCK
create_clock -name clk -period 5.0 [get_ports clk]
set half [expr {[get_property [get_clocks clk] period] / 2}]

# Port budgets count from the edge at the clock pin, so the tree's latency is spent inside
# them once the tree is built.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ---- DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- DRIVERS AND LOADS
# Each control drives kit buffers at the column's top level; a pin's load is the larger of
# its two corners.
proc pin_load {cell pin} {
    set load 0.0
    foreach lib_pin [get_lib_pins */$cell/$pin] {
        set load [expr {max($load, [get_property $lib_pin capacitance])}]
    }
    return $load
}

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports cmp]  ;# comparator output buffer

set_load [expr {[pin_load sg13g2_buf_1 A] + [pin_load sg13g2_inv_1 A]}] [get_ports col_rst]
set_load [pin_load sg13g2_buf_4 A] [get_ports compute]
set_load [pin_load sg13g2_buf_1 A] [get_ports {dac[0] dac[1] dac[2] trim[*] cmp_en}]
set_load [pin_load sg13g2_buf_2 A] [get_ports {dac[3] dac[4]}]

# The user's logic is not drawn: each result is taken as one sg13g2_buf_4 input.
set results [get_ports {code[*] valid over cal_done cal_fail}]
set_load [pin_load sg13g2_buf_4 A] $results

# ---- COLUMN CONTROLS
# The comparator fires when clk falls. The DAC buffer (0.15 ns), its driver (0.1 ns) and
# settling to 1/8 LSB (1.0 ns) take 1.25 ns of the high half, so the bottom-plate and trim
# controls must leave within 1.25 ns of the rising edge at the clock pin: a max delay
# against the falling edge, not the next rising one.
set controls [get_ports {dac[*] trim[*] compute col_rst}]
set_output_delay -clock clk -clock_fall -max [expr {$half - 1.25}] $controls

# cmp_en_b feeds the comparator's clock gate NOR2(clk, cmp_en_b), which must not glitch in
# the low half: cmp_en settles before clk falls.
set_output_delay -clock clk -clock_fall -max 0.0 [get_ports cmp_en]

# No control may move before the rising edge that ends the previous decision.
set_output_delay -clock clk -min 0.0 -add_delay [get_ports {dac[*] trim[*] compute col_rst cmp_en}]

# ---- DECISION
# cmp comes T/2 + 1.6 ns after the rising edge: NOR2 0.3, decision 1.2 and SR latch
# 0.1 ns after clk falls. The latch holds the last decision until clk falls, so cmp never
# moves earlier than that.
set_input_delay -clock clk -max [expr {$half + 1.6}] [get_ports cmp]
set_input_delay -clock clk -min $half [get_ports cmp]

# ---- RESULTS
# The user's registers take the results at the next rising edge of the same clock. They
# keep 2 ns of the period for their wires, buffers and setup, and their own tree may run
# up to 0.2 ns later than ours, so a result must not move within 0.2 ns of the edge.
set_output_delay -clock clk -max 2.0 $results
set_output_delay -clock clk -min -0.2 $results

# ---- RESET
# rst_n is an asynchronous reset. It sets the two-flop synchroniser at once and its release
# is resolved there, so it has no removal (hold) check. It is given the clock only so that
# every input has one; the max delay replaces its recovery check and keeps the net within
# one period of both flops.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] [get_property [get_clocks clk] period]
set_false_path -hold -from [get_ports rst_n]
