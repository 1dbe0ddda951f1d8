* Twelve TOA slices abutted TIN to TOUT, as drawn

.subckt toa_array TIN TOUT STROBE LRST
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31
+ Q32 Q33 Q34 Q35 Q36 Q37 Q38 Q39 Q40 Q41 Q42 Q43 Q44 Q45 Q46 Q47
+ Q48 Q49 Q50 Q51 Q52 Q53 Q54 Q55 Q56 Q57 Q58 Q59 Q60 Q61 Q62 Q63
+ Q64 Q65 Q66 Q67 Q68 Q69 Q70 Q71 Q72 Q73 Q74 Q75 Q76 Q77 Q78 Q79
+ Q80 Q81 Q82 Q83 Q84 Q85 Q86 Q87 Q88 Q89 Q90 Q91 Q92 Q93 Q94 Q95
+ VDDV VSS

XS0 TIN T7 STROBE LRST Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDDV VSS toa_slice
XS1 T7 T15 STROBE LRST Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDDV VSS toa_slice
XS2 T15 T23 STROBE LRST Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 VDDV VSS toa_slice
XS3 T23 T31 STROBE LRST Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 VDDV VSS toa_slice
XS4 T31 T39 STROBE LRST Q32 Q33 Q34 Q35 Q36 Q37 Q38 Q39 VDDV VSS toa_slice
XS5 T39 T47 STROBE LRST Q40 Q41 Q42 Q43 Q44 Q45 Q46 Q47 VDDV VSS toa_slice
XS6 T47 T55 STROBE LRST Q48 Q49 Q50 Q51 Q52 Q53 Q54 Q55 VDDV VSS toa_slice
XS7 T55 T63 STROBE LRST Q56 Q57 Q58 Q59 Q60 Q61 Q62 Q63 VDDV VSS toa_slice
XS8 T63 T71 STROBE LRST Q64 Q65 Q66 Q67 Q68 Q69 Q70 Q71 VDDV VSS toa_slice
XS9 T71 T79 STROBE LRST Q72 Q73 Q74 Q75 Q76 Q77 Q78 Q79 VDDV VSS toa_slice
XS10 T79 T87 STROBE LRST Q80 Q81 Q82 Q83 Q84 Q85 Q86 Q87 VDDV VSS toa_slice
XS11 T87 TOUT STROBE LRST Q88 Q89 Q90 Q91 Q92 Q93 Q94 Q95 VDDV VSS toa_slice

.ends toa_array
