* capacitor values for the source follower order test
.param cpi_v=30f cl_v=70f
