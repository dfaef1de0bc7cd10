* hand-made for tests/test_review_noise.py: the extraction's instance lines
.subckt lna_core A B
X1 c1 b1 E1 VEE npn13g2 nx=10
X2 c1 b1 E1 VEE npn13g2 nx=10
X3 VCC out VEE rppd l=1.36u w=2u b=0
.ends lna_core
