# GROUP-DELAY MISSES OF THE EXTRACTED BLOCK AT 670b111

# Slow HBTs against fast passives, 11.38 ps against 10 ps
dict set crossings hbt_slow_passives_fast_m40 {mos ss res bcs cap bcs hbt wcs dio ss temp -40 vdd 3.135}

# Every section fast at the low supply, 10.08 ps
dict set crossings fast_m40_low_supply {mos ff res bcs cap bcs hbt bcs dio ff temp -40 vdd 3.135}
