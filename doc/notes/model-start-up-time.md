# model: eight seconds before the first clock

A run of the model took 8 s of CPU before its first clock edge, even for the one-line `compress` probe. Nearly all of it went to character reads of the parameter file.

The main-cursor search in channel_rn called `edge_shape(5)` twice for each of the 30,000 table points, and `edge_shape` reads the parameter file up to six times. The shape is now looked up once before the loop, and start-up takes 0.13 s.
