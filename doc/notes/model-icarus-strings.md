# Model: string handling in Icarus 13

The first parameter reader of the model split each line into an array of string words, built each word a character at a time, and tested characters against `"\r"`. In Icarus 13 the testbench stopped with a segmentation fault before time 0, while Verilator read the same file correctly. Three faults of Icarus were found with small testbenches:

- appending a character to a string variable that has never been assigned (`word = {word, string'(c)}`) crashes the simulator,
- a method or an index on an element of a string array (`tokens[1].atoreal()`, `tokens[0][0]`) returns 0 or crashes,
- the escape `"\r"` in a literal is read as the letter r, so `transfer_points` was split into words at each r.

The reader now takes each word with `substr` into a plain string variable, calls methods on plain variables only, and compares characters with their codes (9, 10, 13 and 32). The tests of tests/test_model.py read every parameter file in both simulators.
