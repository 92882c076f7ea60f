design_corner = "tt"

[corner.tt.int1]
a0 = 20.0
ci_ff = 350.0
cs_ff = 350.0
cps_ff = 0.0
cpi_ff = 70.0

[corner.tt.int2]
a0 = 10.0
ci_ff = 150.0
cs_ff = 150.0
cps_ff = 15.0
cpi_ff = 15.0

[corner.ss_cold.int1]
a0 = 16.0
ci_ff = 350.0
cs_ff = 350.0
cps_ff = 70.0
cpi_ff = 70.0

[corner.ss_cold.int2]
a0 = 8.0
ci_ff = 150.0
cs_ff = 150.0
cps_ff = 15.0
cpi_ff = 15.0
