# Lane measurement with closed eyes

## 1 Phase drift under symbol errors

The best phase maximises the smallest eye height. Once one symbol is wrong its eye is closed at every phase, and the search then follows the trajectory of that single sample instead of the eye centre. In a synthetic lane with four wrong symbols planted in the waveform the phase moved 0.42 UI off the centre and 27 errors were counted for 3 planted in the compared range. The definition was kept, because a lane with any error already fails its row. A reported error count above zero must therefore be read as "errors present", not as the count at the eye centre. The error test plants its errors in the sent list on symbols inside runs of three equal levels, which closes one eye to exactly zero at the centre and leaves the phase in place.

## 2 Level mismatch ratio of a closed eye

The ratio was first taken over the plain mean height. With most of the eye closed both heights are negative and the ratio came out above 1. It is now taken over the magnitude of the mean, so it stays negative and fails.

## 3 Flat-topped test waveforms

Raised-cosine transitions shorter than one UI leave every eye height flat over a range of phases. The correlation peak of such a waveform with unequal levels lay 0.025 UI past the flat range, so the half-UI phase window cut the flat range and its centre moved by 0.08 UI. The test waveforms now use transitions one UI long, which give a single best phase on the grid.

## 4 Eye plot size

Traces drawn with transparency gave a 186 kB PNG for a lane with a long ISI tail. The traces are now drawn as plain lines without anti-aliasing, which gave 33 kB for the same waveform.
