* capacitor values for the source follower order test
.param cpi_v=70f cl_v=30f
