# logic: training left alone ended by the step time-out

The first watchdog_restart run failed its check that no time-out is flagged 10 words before the watchdog. After train_start with no firmware the sequencer filled its 256-word window, entered FIT and hit the default STEP_TIMEOUT of 4096 words, long before the 125,000-word watchdog.

The RTL behaved as specified. The case now writes STEP_TIMEOUT = 0xFFFFFFFF before the unserviced train_start, so only the watchdog can end the training. It then reads no time-out 10 words before word 125,000 after train_start and a time-out at that word, which also shows that train_start restarts the watchdog (the earlier training had started about 1,200 words before).
