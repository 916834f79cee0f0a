# logic: taps reference read as addresses

table_taps first failed against tests/cases/taps_table.txt although the table read back over APB equalled `lut_build`. The reference holds `address code` pairs, and the testbench took the first number of each line, the address, as the code. The reader now accepts lines of one code or of an address and a code, with the addresses in order, and the case passes against both the builder and the file.
