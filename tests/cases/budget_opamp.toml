[tt]
a0_db = 120.0
gbw_mhz = 40.0
fp2_mhz = 20.0

[slow_cold]
a0_db = 125.0
gbw_mhz = 50.0
fp2_mhz = 30.0

[fast_hot]
a0_db = 110.0
gbw_mhz = 30.0
fp2_mhz = 12.0
