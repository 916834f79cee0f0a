# model: replay read past its word list

In the first `levels` run every code settled near −0.54 V at the far end, where code 127 should give 0.853 V, and the leg model emitted seven level steps in each word of a constant code.

The testbench started a replay at index 1 and presented `replay_words[replay_next]` on every CLK250 rise. With a single replayed word this read beyond the list, so the pads saw whatever the memory held. The index now saturates at the last word, which also repeats the last word after a link replay, as the transistor lane's state machine does. Code 127 then settles at 0.85289 V, that is 1.8 V times the step response's settled gain of 0.473828.
