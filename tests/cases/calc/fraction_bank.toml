# ---------------------------------------------------------------------------
# fraction_bank.toml   Constants with a fractional bank unit count
# ---------------------------------------------------------------------------

rbase        = 27000.0
rlsb         = 380.0
rsw_0        = 40.0
rsw_1        = 40.0
rsw_2        = 40.0
rsw_3        = 40.0
rsw_4        = 40.0
p            = 1.20
q            = 0.25
bank_units   = 31.5
bank_divisor = 136
law_margin   = 0.0
read_code    = 16
target       = 2.0e-6
