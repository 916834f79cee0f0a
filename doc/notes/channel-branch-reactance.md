# Channel branch reactance moved the line impedance

The first ladder placed the fitted skin and dielectric branches beside the plain 1 nH and 0.4 pF of a 20 ps, 50 Ω section. The R–L branches add series inductance and the R–C branches add shunt capacitance below their corners, so the line was near 46 Ω at 1 GHz. Its loss then depended on which branches were present. With the skin and dielectric branches each fitted to 5 dB and 3 dB alone, the whole line lost 10.6 dB at 1 GHz.

The fix takes the branches' inductance and capacitance at 1 GHz out of the external L and C of every section, in proportion to the same scale factors. The line is then 50 Ω at 1 GHz at every loss_scale, the shares add up (4.92 dB and 2.99 dB against 8.00 dB), and the loss follows loss_scale almost in proportion (6.01 dB and 9.99 dB at 0.75 and 1.25).
