# Slow HBTs against fast passives
dict set crossings hbt_slow_passives_fast_m40 {mos ss res bcs cap bcs hbt wcs dio ss temp -40 vdd 3.135}
