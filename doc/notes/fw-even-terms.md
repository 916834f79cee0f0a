# Odd polynomial terms cannot correct one-sided compression

Every term of the reference polynomial, a_i S_i and b_ijk S_i |S_j|^k, changes sign with the symbol levels. The four main levels of any table it builds are therefore symmetric (-a, -b, +b, +a), and the far end's compression, which shrinks the top eye by 20 % and the bottom eye by about 1 %, could only be traded between the outer eyes and never equalised. Even terms e_jk |S_j|^k and a constant e0 were added to the polynomial, and `lut_fit_main` fits a_main, b_main_main_2, e_main_2 and e0 exactly through four measured or predicted main levels. With c = 0.2 and V0 = 0.5 V, the fitted table codes 0, 39, 80, 127 give far-end eyes equal to within one code step, where the reset table gives a top eye 20 % below nominal.
