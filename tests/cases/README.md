Synthetic transfers for the gain-fit tests, written by hand from known lines.

| file | what it holds |
|---|---|
| linear_64.csv | gain 64 on both signs; offset +0.15625 ps for A leading and -0.15625 ps for B leading, no residual |
| bent_pos.csv | gain 64 with the A-leading 100 ps point 0.128 ns high (1% of full scale) and the B-leading 100 ps point 0.064 ns low |
| bent_neg.csv | bent_pos.csv with the two signs' bends exchanged |
| garbled.csv | one output field that is not a number |
| logic_count_without_reset.patch | a deliberate bug for the reset test's own case: COUNT left without its reset |
| model_statics.log, model_comparators.log, model_steering.log | synthetic block-run logs in the format of ngspice's output, with round values, so that each term of the model has a known answer |
| model_ib1.txt, model_ib2_a.txt, model_ib2_b.txt, model_ib2_diff.txt, model_vth.txt, model_comp.txt | flat synthetic noise spectra in the format of the block runs' wrdata files, for the model's jitter term |
