* datasheet test deck without the divide-by-2
xdtc vdd 0 ref ref_dly code0 code1 code2 code3 code4 code5 code6 code7 bias dtc
.end
