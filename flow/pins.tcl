# Column controls and the decision face the column below; the results go up to the user.
set_io_pin_constraint -region bottom:* -pin_names {clk rst_n cmp col_rst compute dac* trim* cmp_en}
set_io_pin_constraint -region top:* -pin_names {code* valid over cal_done cal_fail}
