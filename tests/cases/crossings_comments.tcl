# GROUP-DELAY MISSES OF THE EXTRACTED BLOCK AT 670b111

# Slow HBTs against fast passives, 11.38 ps against 10 ps
