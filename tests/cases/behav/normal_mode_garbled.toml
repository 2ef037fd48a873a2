# Residue errors in V of normal-mode conversions against 8.5 Vid - (k - 7.5) Vref, Vref = 2 V.
corner = "tt"
reference_code = 8

[after_reference]
0 = 0.0
1 = 0.0
2 = 0.0
3 = 0.0
4 = 0.0
5 = "7.8 mV"
6 = 0.0
7 = 0.0
8 = 0.001953125
9 = 0.0
10 = 0.0
11 = 0.0
12 = -0.00390625
13 = 0.0
14 = 0.0
15 = 0.0

[reference_after]
0 = 0.0
1 = 0.0
2 = 0.0
3 = 0.005859375
4 = 0.0
5 = 0.0
6 = 0.0
7 = 0.0
8 = 0.001953125
9 = 0.0
10 = 0.0
11 = 0.0
12 = 0.0
13 = 0.0
14 = 0.0
15 = 0.0
