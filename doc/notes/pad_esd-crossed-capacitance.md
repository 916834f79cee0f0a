# pad_esd: committed cell outside 200 fF at crossed corners

## 1 Failure

The committed pad_esd (two 5 × 5 µm diodes and an 8.8 × 8.8 µm MIM capacitor) measures 225.7 fF at cold_slow and 175.4 fF at hot_fast_low in pad_cap, outside 200 ± 20 fF. It stays inside at fast_rc_high (217.1 fF) and slow_rc_low (183.9 fF). The locked slow and fast corners give 228.2 fF and 173.4 fF, outside the same bound.

## 2 Cause

Most of the 200 fF is the MIM capacitor, which follows the kit's cap corner. The junction share follows the device corner, larger at ss and smaller at ff. cold_slow pairs cap high with ss and hot_fast_low pairs cap low with ff, so these two sit furthest out, while the two corners that set passives against transistors partly cancel.

## 3 Fix

Not mended here, because pad_esd is being changed elsewhere. The working-tree cell replaces the MIM capacitor by junction capacitance and measures 182.5 to 215.7 fF at the crossed corners, but the segment transient stops with it (`doc/notes/segment_skew-pad-diode-abort.md`).
