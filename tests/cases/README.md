Synthetic transfers for the gain-fit tests, written by hand from known lines.

| file | what it holds |
|---|---|
| linear_64.csv | gain 64 on both signs; offset +0.15625 ps for A leading and -0.15625 ps for B leading, no residual |
| bent_pos.csv | gain 64 with the A-leading 100 ps point 0.128 ns high (1% of full scale) and the B-leading 100 ps point 0.064 ns low |
| bent_neg.csv | bent_pos.csv with the two signs' bends exchanged |
| garbled.csv | one output field that is not a number |
