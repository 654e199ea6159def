count: ldx_count over a fixed decision sequence, with the code read after each phase
* Written by benches/make_count_bench.py; phases: START clears; 200 ones in 256 cycles; START clears; overload, 256 of 256; EN low, the decisions toggle, the code holds; START clears the code.
* Every conversion bench runs with these options; this bench is what proves that they count right.
* CLK is a pwl with every corner written out, since ngspice 45 loses the breakpoint after some edges of a periodic pulse.
.options method=gear reltol=1e-3 bypass=1 klu
Vsup vdd 0 {vdd}
Vclk clk 0 pwl(
+ 0 0 1e-09 {vdd} 5e-06 {vdd} 5.001e-06 0 1e-05 0 1.0001e-05 {vdd} 1.5e-05 {vdd} 1.5001e-05 0
+ 2e-05 0 2.0001e-05 {vdd} 2.5e-05 {vdd} 2.5001e-05 0 3e-05 0 3.0001e-05 {vdd} 3.5e-05 {vdd}
+ 3.5001e-05 0 4e-05 0 4.0001e-05 {vdd} 4.5e-05 {vdd} 4.5001e-05 0 5e-05 0 5.0001e-05 {vdd}
+ 5.5e-05 {vdd} 5.5001e-05 0 6e-05 0 6.0001e-05 {vdd} 6.5e-05 {vdd} 6.5001e-05 0 7e-05 0
+ 7.0001e-05 {vdd} 7.5e-05 {vdd} 7.5001e-05 0 8e-05 0 8.0001e-05 {vdd} 8.5e-05 {vdd} 8.5001e-05 0
+ 9e-05 0 9.0001e-05 {vdd} 9.5e-05 {vdd} 9.5001e-05 0 0.0001 0 0.000100001 {vdd} 0.000105 {vdd}
+ 0.000105001 0 0.00011 0 0.000110001 {vdd} 0.000115 {vdd} 0.000115001 0 0.00012 0 0.000120001 {vdd}
+ 0.000125 {vdd} 0.000125001 0 0.00013 0 0.000130001 {vdd} 0.000135 {vdd} 0.000135001 0 0.00014 0
+ 0.000140001 {vdd} 0.000145 {vdd} 0.000145001 0 0.00015 0 0.000150001 {vdd} 0.000155 {vdd}
+ 0.000155001 0 0.00016 0 0.000160001 {vdd} 0.000165 {vdd} 0.000165001 0 0.00017 0 0.000170001 {vdd}
+ 0.000175 {vdd} 0.000175001 0 0.00018 0 0.000180001 {vdd} 0.000185 {vdd} 0.000185001 0 0.00019 0
+ 0.000190001 {vdd} 0.000195 {vdd} 0.000195001 0 0.0002 0 0.000200001 {vdd} 0.000205 {vdd}
+ 0.000205001 0 0.00021 0 0.000210001 {vdd} 0.000215 {vdd} 0.000215001 0 0.00022 0 0.000220001 {vdd}
+ 0.000225 {vdd} 0.000225001 0 0.00023 0 0.000230001 {vdd} 0.000235 {vdd} 0.000235001 0 0.00024 0
+ 0.000240001 {vdd} 0.000245 {vdd} 0.000245001 0 0.00025 0 0.000250001 {vdd} 0.000255 {vdd}
+ 0.000255001 0 0.00026 0 0.000260001 {vdd} 0.000265 {vdd} 0.000265001 0 0.00027 0 0.000270001 {vdd}
+ 0.000275 {vdd} 0.000275001 0 0.00028 0 0.000280001 {vdd} 0.000285 {vdd} 0.000285001 0 0.00029 0
+ 0.000290001 {vdd} 0.000295 {vdd} 0.000295001 0 0.0003 0 0.000300001 {vdd} 0.000305 {vdd}
+ 0.000305001 0 0.00031 0 0.000310001 {vdd} 0.000315 {vdd} 0.000315001 0 0.00032 0 0.000320001 {vdd}
+ 0.000325 {vdd} 0.000325001 0 0.00033 0 0.000330001 {vdd} 0.000335 {vdd} 0.000335001 0 0.00034 0
+ 0.000340001 {vdd} 0.000345 {vdd} 0.000345001 0 0.00035 0 0.000350001 {vdd} 0.000355 {vdd}
+ 0.000355001 0 0.00036 0 0.000360001 {vdd} 0.000365 {vdd} 0.000365001 0 0.00037 0 0.000370001 {vdd}
+ 0.000375 {vdd} 0.000375001 0 0.00038 0 0.000380001 {vdd} 0.000385 {vdd} 0.000385001 0 0.00039 0
+ 0.000390001 {vdd} 0.000395 {vdd} 0.000395001 0 0.0004 0 0.000400001 {vdd} 0.000405 {vdd}
+ 0.000405001 0 0.00041 0 0.000410001 {vdd} 0.000415 {vdd} 0.000415001 0 0.00042 0 0.000420001 {vdd}
+ 0.000425 {vdd} 0.000425001 0 0.00043 0 0.000430001 {vdd} 0.000435 {vdd} 0.000435001 0 0.00044 0
+ 0.000440001 {vdd} 0.000445 {vdd} 0.000445001 0 0.00045 0 0.000450001 {vdd} 0.000455 {vdd}
+ 0.000455001 0 0.00046 0 0.000460001 {vdd} 0.000465 {vdd} 0.000465001 0 0.00047 0 0.000470001 {vdd}
+ 0.000475 {vdd} 0.000475001 0 0.00048 0 0.000480001 {vdd} 0.000485 {vdd} 0.000485001 0 0.00049 0
+ 0.000490001 {vdd} 0.000495 {vdd} 0.000495001 0 0.0005 0 0.000500001 {vdd} 0.000505 {vdd}
+ 0.000505001 0 0.00051 0 0.000510001 {vdd} 0.000515 {vdd} 0.000515001 0 0.00052 0 0.000520001 {vdd}
+ 0.000525 {vdd} 0.000525001 0 0.00053 0 0.000530001 {vdd} 0.000535 {vdd} 0.000535001 0 0.00054 0
+ 0.000540001 {vdd} 0.000545 {vdd} 0.000545001 0 0.00055 0 0.000550001 {vdd} 0.000555 {vdd}
+ 0.000555001 0 0.00056 0 0.000560001 {vdd} 0.000565 {vdd} 0.000565001 0 0.00057 0 0.000570001 {vdd}
+ 0.000575 {vdd} 0.000575001 0 0.00058 0 0.000580001 {vdd} 0.000585 {vdd} 0.000585001 0 0.00059 0
+ 0.000590001 {vdd} 0.000595 {vdd} 0.000595001 0 0.0006 0 0.000600001 {vdd} 0.000605 {vdd}
+ 0.000605001 0 0.00061 0 0.000610001 {vdd} 0.000615 {vdd} 0.000615001 0 0.00062 0 0.000620001 {vdd}
+ 0.000625 {vdd} 0.000625001 0 0.00063 0 0.000630001 {vdd} 0.000635 {vdd} 0.000635001 0 0.00064 0
+ 0.000640001 {vdd} 0.000645 {vdd} 0.000645001 0 0.00065 0 0.000650001 {vdd} 0.000655 {vdd}
+ 0.000655001 0 0.00066 0 0.000660001 {vdd} 0.000665 {vdd} 0.000665001 0 0.00067 0 0.000670001 {vdd}
+ 0.000675 {vdd} 0.000675001 0 0.00068 0 0.000680001 {vdd} 0.000685 {vdd} 0.000685001 0 0.00069 0
+ 0.000690001 {vdd} 0.000695 {vdd} 0.000695001 0 0.0007 0 0.000700001 {vdd} 0.000705 {vdd}
+ 0.000705001 0 0.00071 0 0.000710001 {vdd} 0.000715 {vdd} 0.000715001 0 0.00072 0 0.000720001 {vdd}
+ 0.000725 {vdd} 0.000725001 0 0.00073 0 0.000730001 {vdd} 0.000735 {vdd} 0.000735001 0 0.00074 0
+ 0.000740001 {vdd} 0.000745 {vdd} 0.000745001 0 0.00075 0 0.000750001 {vdd} 0.000755 {vdd}
+ 0.000755001 0 0.00076 0 0.000760001 {vdd} 0.000765 {vdd} 0.000765001 0 0.00077 0 0.000770001 {vdd}
+ 0.000775 {vdd} 0.000775001 0 0.00078 0 0.000780001 {vdd} 0.000785 {vdd} 0.000785001 0 0.00079 0
+ 0.000790001 {vdd} 0.000795 {vdd} 0.000795001 0 0.0008 0 0.000800001 {vdd} 0.000805 {vdd}
+ 0.000805001 0 0.00081 0 0.000810001 {vdd} 0.000815 {vdd} 0.000815001 0 0.00082 0 0.000820001 {vdd}
+ 0.000825 {vdd} 0.000825001 0 0.00083 0 0.000830001 {vdd} 0.000835 {vdd} 0.000835001 0 0.00084 0
+ 0.000840001 {vdd} 0.000845 {vdd} 0.000845001 0 0.00085 0 0.000850001 {vdd} 0.000855 {vdd}
+ 0.000855001 0 0.00086 0 0.000860001 {vdd} 0.000865 {vdd} 0.000865001 0 0.00087 0 0.000870001 {vdd}
+ 0.000875 {vdd} 0.000875001 0 0.00088 0 0.000880001 {vdd} 0.000885 {vdd} 0.000885001 0 0.00089 0
+ 0.000890001 {vdd} 0.000895 {vdd} 0.000895001 0 0.0009 0 0.000900001 {vdd} 0.000905 {vdd}
+ 0.000905001 0 0.00091 0 0.000910001 {vdd} 0.000915 {vdd} 0.000915001 0 0.00092 0 0.000920001 {vdd}
+ 0.000925 {vdd} 0.000925001 0 0.00093 0 0.000930001 {vdd} 0.000935 {vdd} 0.000935001 0 0.00094 0
+ 0.000940001 {vdd} 0.000945 {vdd} 0.000945001 0 0.00095 0 0.000950001 {vdd} 0.000955 {vdd}
+ 0.000955001 0 0.00096 0 0.000960001 {vdd} 0.000965 {vdd} 0.000965001 0 0.00097 0 0.000970001 {vdd}
+ 0.000975 {vdd} 0.000975001 0 0.00098 0 0.000980001 {vdd} 0.000985 {vdd} 0.000985001 0 0.00099 0
+ 0.000990001 {vdd} 0.000995 {vdd} 0.000995001 0 0.001 0 0.001000001 {vdd} 0.001005 {vdd}
+ 0.001005001 0 0.00101 0 0.001010001 {vdd} 0.001015 {vdd} 0.001015001 0 0.00102 0 0.001020001 {vdd}
+ 0.001025 {vdd} 0.001025001 0 0.00103 0 0.001030001 {vdd} 0.001035 {vdd} 0.001035001 0 0.00104 0
+ 0.001040001 {vdd} 0.001045 {vdd} 0.001045001 0 0.00105 0 0.001050001 {vdd} 0.001055 {vdd}
+ 0.001055001 0 0.00106 0 0.001060001 {vdd} 0.001065 {vdd} 0.001065001 0 0.00107 0 0.001070001 {vdd}
+ 0.001075 {vdd} 0.001075001 0 0.00108 0 0.001080001 {vdd} 0.001085 {vdd} 0.001085001 0 0.00109 0
+ 0.001090001 {vdd} 0.001095 {vdd} 0.001095001 0 0.0011 0 0.001100001 {vdd} 0.001105 {vdd}
+ 0.001105001 0 0.00111 0 0.001110001 {vdd} 0.001115 {vdd} 0.001115001 0 0.00112 0 0.001120001 {vdd}
+ 0.001125 {vdd} 0.001125001 0 0.00113 0 0.001130001 {vdd} 0.001135 {vdd} 0.001135001 0 0.00114 0
+ 0.001140001 {vdd} 0.001145 {vdd} 0.001145001 0 0.00115 0 0.001150001 {vdd} 0.001155 {vdd}
+ 0.001155001 0 0.00116 0 0.001160001 {vdd} 0.001165 {vdd} 0.001165001 0 0.00117 0 0.001170001 {vdd}
+ 0.001175 {vdd} 0.001175001 0 0.00118 0 0.001180001 {vdd} 0.001185 {vdd} 0.001185001 0 0.00119 0
+ 0.001190001 {vdd} 0.001195 {vdd} 0.001195001 0 0.0012 0 0.001200001 {vdd} 0.001205 {vdd}
+ 0.001205001 0 0.00121 0 0.001210001 {vdd} 0.001215 {vdd} 0.001215001 0 0.00122 0 0.001220001 {vdd}
+ 0.001225 {vdd} 0.001225001 0 0.00123 0 0.001230001 {vdd} 0.001235 {vdd} 0.001235001 0 0.00124 0
+ 0.001240001 {vdd} 0.001245 {vdd} 0.001245001 0 0.00125 0 0.001250001 {vdd} 0.001255 {vdd}
+ 0.001255001 0 0.00126 0 0.001260001 {vdd} 0.001265 {vdd} 0.001265001 0 0.00127 0 0.001270001 {vdd}
+ 0.001275 {vdd} 0.001275001 0 0.00128 0 0.001280001 {vdd} 0.001285 {vdd} 0.001285001 0 0.00129 0
+ 0.001290001 {vdd} 0.001295 {vdd} 0.001295001 0 0.0013 0 0.001300001 {vdd} 0.001305 {vdd}
+ 0.001305001 0 0.00131 0 0.001310001 {vdd} 0.001315 {vdd} 0.001315001 0 0.00132 0 0.001320001 {vdd}
+ 0.001325 {vdd} 0.001325001 0 0.00133 0 0.001330001 {vdd} 0.001335 {vdd} 0.001335001 0 0.00134 0
+ 0.001340001 {vdd} 0.001345 {vdd} 0.001345001 0 0.00135 0 0.001350001 {vdd} 0.001355 {vdd}
+ 0.001355001 0 0.00136 0 0.001360001 {vdd} 0.001365 {vdd} 0.001365001 0 0.00137 0 0.001370001 {vdd}
+ 0.001375 {vdd} 0.001375001 0 0.00138 0 0.001380001 {vdd} 0.001385 {vdd} 0.001385001 0 0.00139 0
+ 0.001390001 {vdd} 0.001395 {vdd} 0.001395001 0 0.0014 0 0.001400001 {vdd} 0.001405 {vdd}
+ 0.001405001 0 0.00141 0 0.001410001 {vdd} 0.001415 {vdd} 0.001415001 0 0.00142 0 0.001420001 {vdd}
+ 0.001425 {vdd} 0.001425001 0 0.00143 0 0.001430001 {vdd} 0.001435 {vdd} 0.001435001 0 0.00144 0
+ 0.001440001 {vdd} 0.001445 {vdd} 0.001445001 0 0.00145 0 0.001450001 {vdd} 0.001455 {vdd}
+ 0.001455001 0 0.00146 0 0.001460001 {vdd} 0.001465 {vdd} 0.001465001 0 0.00147 0 0.001470001 {vdd}
+ 0.001475 {vdd} 0.001475001 0 0.00148 0 0.001480001 {vdd} 0.001485 {vdd} 0.001485001 0 0.00149 0
+ 0.001490001 {vdd} 0.001495 {vdd} 0.001495001 0 0.0015 0 0.001500001 {vdd} 0.001505 {vdd}
+ 0.001505001 0 0.00151 0 0.001510001 {vdd} 0.001515 {vdd} 0.001515001 0 0.00152 0 0.001520001 {vdd}
+ 0.001525 {vdd} 0.001525001 0 0.00153 0 0.001530001 {vdd} 0.001535 {vdd} 0.001535001 0 0.00154 0
+ 0.001540001 {vdd} 0.001545 {vdd} 0.001545001 0 0.00155 0 0.001550001 {vdd} 0.001555 {vdd}
+ 0.001555001 0 0.00156 0 0.001560001 {vdd} 0.001565 {vdd} 0.001565001 0 0.00157 0 0.001570001 {vdd}
+ 0.001575 {vdd} 0.001575001 0 0.00158 0 0.001580001 {vdd} 0.001585 {vdd} 0.001585001 0 0.00159 0
+ 0.001590001 {vdd} 0.001595 {vdd} 0.001595001 0 0.0016 0 0.001600001 {vdd} 0.001605 {vdd}
+ 0.001605001 0 0.00161 0 0.001610001 {vdd} 0.001615 {vdd} 0.001615001 0 0.00162 0 0.001620001 {vdd}
+ 0.001625 {vdd} 0.001625001 0 0.00163 0 0.001630001 {vdd} 0.001635 {vdd} 0.001635001 0 0.00164 0
+ 0.001640001 {vdd} 0.001645 {vdd} 0.001645001 0 0.00165 0 0.001650001 {vdd} 0.001655 {vdd}
+ 0.001655001 0 0.00166 0 0.001660001 {vdd} 0.001665 {vdd} 0.001665001 0 0.00167 0 0.001670001 {vdd}
+ 0.001675 {vdd} 0.001675001 0 0.00168 0 0.001680001 {vdd} 0.001685 {vdd} 0.001685001 0 0.00169 0
+ 0.001690001 {vdd} 0.001695 {vdd} 0.001695001 0 0.0017 0 0.001700001 {vdd} 0.001705 {vdd}
+ 0.001705001 0 0.00171 0 0.001710001 {vdd} 0.001715 {vdd} 0.001715001 0 0.00172 0 0.001720001 {vdd}
+ 0.001725 {vdd} 0.001725001 0 0.00173 0 0.001730001 {vdd} 0.001735 {vdd} 0.001735001 0 0.00174 0
+ 0.001740001 {vdd} 0.001745 {vdd} 0.001745001 0 0.00175 0 0.001750001 {vdd} 0.001755 {vdd}
+ 0.001755001 0 0.00176 0 0.001760001 {vdd} 0.001765 {vdd} 0.001765001 0 0.00177 0 0.001770001 {vdd}
+ 0.001775 {vdd} 0.001775001 0 0.00178 0 0.001780001 {vdd} 0.001785 {vdd} 0.001785001 0 0.00179 0
+ 0.001790001 {vdd} 0.001795 {vdd} 0.001795001 0 0.0018 0 0.001800001 {vdd} 0.001805 {vdd}
+ 0.001805001 0 0.00181 0 0.001810001 {vdd} 0.001815 {vdd} 0.001815001 0 0.00182 0 0.001820001 {vdd}
+ 0.001825 {vdd} 0.001825001 0 0.00183 0 0.001830001 {vdd} 0.001835 {vdd} 0.001835001 0 0.00184 0
+ 0.001840001 {vdd} 0.001845 {vdd} 0.001845001 0 0.00185 0 0.001850001 {vdd} 0.001855 {vdd}
+ 0.001855001 0 0.00186 0 0.001860001 {vdd} 0.001865 {vdd} 0.001865001 0 0.00187 0 0.001870001 {vdd}
+ 0.001875 {vdd} 0.001875001 0 0.00188 0 0.001880001 {vdd} 0.001885 {vdd} 0.001885001 0 0.00189 0
+ 0.001890001 {vdd} 0.001895 {vdd} 0.001895001 0 0.0019 0 0.001900001 {vdd} 0.001905 {vdd}
+ 0.001905001 0 0.00191 0 0.001910001 {vdd} 0.001915 {vdd} 0.001915001 0 0.00192 0 0.001920001 {vdd}
+ 0.001925 {vdd} 0.001925001 0 0.00193 0 0.001930001 {vdd} 0.001935 {vdd} 0.001935001 0 0.00194 0
+ 0.001940001 {vdd} 0.001945 {vdd} 0.001945001 0 0.00195 0 0.001950001 {vdd} 0.001955 {vdd}
+ 0.001955001 0 0.00196 0 0.001960001 {vdd} 0.001965 {vdd} 0.001965001 0 0.00197 0 0.001970001 {vdd}
+ 0.001975 {vdd} 0.001975001 0 0.00198 0 0.001980001 {vdd} 0.001985 {vdd} 0.001985001 0 0.00199 0
+ 0.001990001 {vdd} 0.001995 {vdd} 0.001995001 0 0.002 0 0.002000001 {vdd} 0.002005 {vdd}
+ 0.002005001 0 0.00201 0 0.002010001 {vdd} 0.002015 {vdd} 0.002015001 0 0.00202 0 0.002020001 {vdd}
+ 0.002025 {vdd} 0.002025001 0 0.00203 0 0.002030001 {vdd} 0.002035 {vdd} 0.002035001 0 0.00204 0
+ 0.002040001 {vdd} 0.002045 {vdd} 0.002045001 0 0.00205 0 0.002050001 {vdd} 0.002055 {vdd}
+ 0.002055001 0 0.00206 0 0.002060001 {vdd} 0.002065 {vdd} 0.002065001 0 0.00207 0 0.002070001 {vdd}
+ 0.002075 {vdd} 0.002075001 0 0.00208 0 0.002080001 {vdd} 0.002085 {vdd} 0.002085001 0 0.00209 0
+ 0.002090001 {vdd} 0.002095 {vdd} 0.002095001 0 0.0021 0 0.002100001 {vdd} 0.002105 {vdd}
+ 0.002105001 0 0.00211 0 0.002110001 {vdd} 0.002115 {vdd} 0.002115001 0 0.00212 0 0.002120001 {vdd}
+ 0.002125 {vdd} 0.002125001 0 0.00213 0 0.002130001 {vdd} 0.002135 {vdd} 0.002135001 0 0.00214 0
+ 0.002140001 {vdd} 0.002145 {vdd} 0.002145001 0 0.00215 0 0.002150001 {vdd} 0.002155 {vdd}
+ 0.002155001 0 0.00216 0 0.002160001 {vdd} 0.002165 {vdd} 0.002165001 0 0.00217 0 0.002170001 {vdd}
+ 0.002175 {vdd} 0.002175001 0 0.00218 0 0.002180001 {vdd} 0.002185 {vdd} 0.002185001 0 0.00219 0
+ 0.002190001 {vdd} 0.002195 {vdd} 0.002195001 0 0.0022 0 0.002200001 {vdd} 0.002205 {vdd}
+ 0.002205001 0 0.00221 0 0.002210001 {vdd} 0.002215 {vdd} 0.002215001 0 0.00222 0 0.002220001 {vdd}
+ 0.002225 {vdd} 0.002225001 0 0.00223 0 0.002230001 {vdd} 0.002235 {vdd} 0.002235001 0 0.00224 0
+ 0.002240001 {vdd} 0.002245 {vdd} 0.002245001 0 0.00225 0 0.002250001 {vdd} 0.002255 {vdd}
+ 0.002255001 0 0.00226 0 0.002260001 {vdd} 0.002265 {vdd} 0.002265001 0 0.00227 0 0.002270001 {vdd}
+ 0.002275 {vdd} 0.002275001 0 0.00228 0 0.002280001 {vdd} 0.002285 {vdd} 0.002285001 0 0.00229 0
+ 0.002290001 {vdd} 0.002295 {vdd} 0.002295001 0 0.0023 0 0.002300001 {vdd} 0.002305 {vdd}
+ 0.002305001 0 0.00231 0 0.002310001 {vdd} 0.002315 {vdd} 0.002315001 0 0.00232 0 0.002320001 {vdd}
+ 0.002325 {vdd} 0.002325001 0 0.00233 0 0.002330001 {vdd} 0.002335 {vdd} 0.002335001 0 0.00234 0
+ 0.002340001 {vdd} 0.002345 {vdd} 0.002345001 0 0.00235 0 0.002350001 {vdd} 0.002355 {vdd}
+ 0.002355001 0 0.00236 0 0.002360001 {vdd} 0.002365 {vdd} 0.002365001 0 0.00237 0 0.002370001 {vdd}
+ 0.002375 {vdd} 0.002375001 0 0.00238 0 0.002380001 {vdd} 0.002385 {vdd} 0.002385001 0 0.00239 0
+ 0.002390001 {vdd} 0.002395 {vdd} 0.002395001 0 0.0024 0 0.002400001 {vdd} 0.002405 {vdd}
+ 0.002405001 0 0.00241 0 0.002410001 {vdd} 0.002415 {vdd} 0.002415001 0 0.00242 0 0.002420001 {vdd}
+ 0.002425 {vdd} 0.002425001 0 0.00243 0 0.002430001 {vdd} 0.002435 {vdd} 0.002435001 0 0.00244 0
+ 0.002440001 {vdd} 0.002445 {vdd} 0.002445001 0 0.00245 0 0.002450001 {vdd} 0.002455 {vdd}
+ 0.002455001 0 0.00246 0 0.002460001 {vdd} 0.002465 {vdd} 0.002465001 0 0.00247 0 0.002470001 {vdd}
+ 0.002475 {vdd} 0.002475001 0 0.00248 0 0.002480001 {vdd} 0.002485 {vdd} 0.002485001 0 0.00249 0
+ 0.002490001 {vdd} 0.002495 {vdd} 0.002495001 0 0.0025 0 0.002500001 {vdd} 0.002505 {vdd}
+ 0.002505001 0 0.00251 0 0.002510001 {vdd} 0.002515 {vdd} 0.002515001 0 0.00252 0 0.002520001 {vdd}
+ 0.002525 {vdd} 0.002525001 0 0.00253 0 0.002530001 {vdd} 0.002535 {vdd} 0.002535001 0 0.00254 0
+ 0.002540001 {vdd} 0.002545 {vdd} 0.002545001 0 0.00255 0 0.002550001 {vdd} 0.002555 {vdd}
+ 0.002555001 0 0.00256 0 0.002560001 {vdd} 0.002565 {vdd} 0.002565001 0 0.00257 0 0.002570001 {vdd}
+ 0.002575 {vdd} 0.002575001 0 0.00258 0 0.002580001 {vdd} 0.002585 {vdd} 0.002585001 0 0.00259 0
+ 0.002590001 {vdd} 0.002595 {vdd} 0.002595001 0 0.0026 0 0.002600001 {vdd} 0.002605 {vdd}
+ 0.002605001 0 0.00261 0 0.002610001 {vdd} 0.002615 {vdd} 0.002615001 0 0.00262 0 0.002620001 {vdd}
+ 0.002625 {vdd} 0.002625001 0 0.00263 0 0.002630001 {vdd} 0.002635 {vdd} 0.002635001 0 0.00264 0
+ 0.002640001 {vdd} 0.002645 {vdd} 0.002645001 0 0.00265 0 0.002650001 {vdd} 0.002655 {vdd}
+ 0.002655001 0 0.00266 0 0.002660001 {vdd} 0.002665 {vdd} 0.002665001 0 0.00267 0 0.002670001 {vdd}
+ 0.002675 {vdd} 0.002675001 0 0.00268 0 0.002680001 {vdd} 0.002685 {vdd} 0.002685001 0 0.00269 0
+ 0.002690001 {vdd} 0.002695 {vdd} 0.002695001 0 0.0027 0 0.002700001 {vdd} 0.002705 {vdd}
+ 0.002705001 0 0.00271 0 0.002710001 {vdd} 0.002715 {vdd} 0.002715001 0 0.00272 0 0.002720001 {vdd}
+ 0.002725 {vdd} 0.002725001 0 0.00273 0 0.002730001 {vdd} 0.002735 {vdd} 0.002735001 0 0.00274 0
+ 0.002740001 {vdd} 0.002745 {vdd} 0.002745001 0 0.00275 0 0.002750001 {vdd} 0.002755 {vdd}
+ 0.002755001 0 0.00276 0 0.002760001 {vdd} 0.002765 {vdd} 0.002765001 0 0.00277 0 0.002770001 {vdd}
+ 0.002775 {vdd} 0.002775001 0 0.00278 0 0.002780001 {vdd} 0.002785 {vdd} 0.002785001 0 0.00279 0
+ 0.002790001 {vdd} 0.002795 {vdd} 0.002795001 0 0.0028 0 0.002800001 {vdd} 0.002805 {vdd}
+ 0.002805001 0 0.00281 0 0.002810001 {vdd} 0.002815 {vdd} 0.002815001 0 0.00282 0 0.002820001 {vdd}
+ 0.002825 {vdd} 0.002825001 0 0.00283 0 0.002830001 {vdd} 0.002835 {vdd} 0.002835001 0 0.00284 0
+ 0.002840001 {vdd} 0.002845 {vdd} 0.002845001 0 0.00285 0 0.002850001 {vdd} 0.002855 {vdd}
+ 0.002855001 0 0.00286 0 0.002860001 {vdd} 0.002865 {vdd} 0.002865001 0 0.00287 0 0.002870001 {vdd}
+ 0.002875 {vdd} 0.002875001 0 0.00288 0 0.002880001 {vdd} 0.002885 {vdd} 0.002885001 0 0.00289 0
+ 0.002890001 {vdd} 0.002895 {vdd} 0.002895001 0 0.0029 0 0.002900001 {vdd} 0.002905 {vdd}
+ 0.002905001 0 0.00291 0 0.002910001 {vdd} 0.002915 {vdd} 0.002915001 0 0.00292 0 0.002920001 {vdd}
+ 0.002925 {vdd} 0.002925001 0 0.00293 0 0.002930001 {vdd} 0.002935 {vdd} 0.002935001 0 0.00294 0
+ 0.002940001 {vdd} 0.002945 {vdd} 0.002945001 0 0.00295 0 0.002950001 {vdd} 0.002955 {vdd}
+ 0.002955001 0 0.00296 0 0.002960001 {vdd} 0.002965 {vdd} 0.002965001 0 0.00297 0 0.002970001 {vdd}
+ 0.002975 {vdd} 0.002975001 0 0.00298 0 0.002980001 {vdd} 0.002985 {vdd} 0.002985001 0 0.00299 0
+ 0.002990001 {vdd} 0.002995 {vdd} 0.002995001 0 0.003 0 0.003000001 {vdd} 0.003005 {vdd}
+ 0.003005001 0 0.00301 0 0.003010001 {vdd} 0.003015 {vdd} 0.003015001 0 0.00302 0 0.003020001 {vdd}
+ 0.003025 {vdd} 0.003025001 0 0.00303 0 0.003030001 {vdd} 0.003035 {vdd} 0.003035001 0 0.00304 0
+ 0.003040001 {vdd} 0.003045 {vdd} 0.003045001 0 0.00305 0 0.003050001 {vdd} 0.003055 {vdd}
+ 0.003055001 0 0.00306 0 0.003060001 {vdd} 0.003065 {vdd} 0.003065001 0 0.00307 0 0.003070001 {vdd}
+ 0.003075 {vdd} 0.003075001 0 0.00308 0 0.003080001 {vdd} 0.003085 {vdd} 0.003085001 0 0.00309 0
+ 0.003090001 {vdd} 0.003095 {vdd} 0.003095001 0 0.0031 0 0.003100001 {vdd} 0.003105 {vdd}
+ 0.003105001 0 0.00311 0 0.003110001 {vdd} 0.003115 {vdd} 0.003115001 0 0.00312 0 0.003120001 {vdd}
+ 0.003125 {vdd} 0.003125001 0 0.00313 0 0.003130001 {vdd} 0.003135 {vdd} 0.003135001 0 0.00314 0
+ 0.003140001 {vdd} 0.003145 {vdd} 0.003145001 0 0.00315 0 0.003150001 {vdd} 0.003155 {vdd}
+ 0.003155001 0 0.00316 0 0.003160001 {vdd} 0.003165 {vdd} 0.003165001 0 0.00317 0 0.003170001 {vdd}
+ 0.003175 {vdd} 0.003175001 0 0.00318 0 0.003180001 {vdd} 0.003185 {vdd} 0.003185001 0 0.00319 0
+ 0.003190001 {vdd} 0.003195 {vdd} 0.003195001 0 0.0032 0 0.003200001 {vdd} 0.003205 {vdd}
+ 0.003205001 0 0.00321 0 0.003210001 {vdd} 0.003215 {vdd} 0.003215001 0 0.00322 0 0.003220001 {vdd}
+ 0.003225 {vdd} 0.003225001 0 0.00323 0 0.003230001 {vdd} 0.003235 {vdd} 0.003235001 0 0.00324 0
+ 0.003240001 {vdd} 0.003245 {vdd} 0.003245001 0 0.00325 0 0.003250001 {vdd} 0.003255 {vdd}
+ 0.003255001 0 0.00326 0 0.003260001 {vdd} 0.003265 {vdd} 0.003265001 0 0.00327 0 0.003270001 {vdd}
+ 0.003275 {vdd} 0.003275001 0 0.00328 0 0.003280001 {vdd} 0.003285 {vdd} 0.003285001 0 0.00329 0
+ 0.003290001 {vdd} 0.003295 {vdd} 0.003295001 0 0.0033 0 0.003300001 {vdd} 0.003305 {vdd}
+ 0.003305001 0 0.00331 0 0.003310001 {vdd} 0.003315 {vdd} 0.003315001 0 0.00332 0 0.003320001 {vdd}
+ 0.003325 {vdd} 0.003325001 0 0.00333 0 0.003330001 {vdd} 0.003335 {vdd} 0.003335001 0 0.00334 0
+ 0.003340001 {vdd} 0.003345 {vdd} 0.003345001 0 0.00335 0 0.003350001 {vdd} 0.003355 {vdd}
+ 0.003355001 0 0.00336 0 0.003360001 {vdd} 0.003365 {vdd} 0.003365001 0 0.00337 0 0.003370001 {vdd}
+ 0.003375 {vdd} 0.003375001 0 0.00338 0 0.003380001 {vdd} 0.003385 {vdd} 0.003385001 0 0.00339 0
+ 0.003390001 {vdd} 0.003395 {vdd} 0.003395001 0 0.0034 0 0.003400001 {vdd} 0.003405 {vdd}
+ 0.003405001 0 0.00341 0 0.003410001 {vdd} 0.003415 {vdd} 0.003415001 0 0.00342 0 0.003420001 {vdd}
+ 0.003425 {vdd} 0.003425001 0 0.00343 0 0.003430001 {vdd} 0.003435 {vdd} 0.003435001 0 0.00344 0
+ 0.003440001 {vdd} 0.003445 {vdd} 0.003445001 0 0.00345 0 0.003450001 {vdd} 0.003455 {vdd}
+ 0.003455001 0 0.00346 0 0.003460001 {vdd} 0.003465 {vdd} 0.003465001 0 0.00347 0 0.003470001 {vdd}
+ 0.003475 {vdd} 0.003475001 0 0.00348 0 0.003480001 {vdd} 0.003485 {vdd} 0.003485001 0 0.00349 0
+ 0.003490001 {vdd} 0.003495 {vdd} 0.003495001 0 0.0035 0 0.003500001 {vdd} 0.003505 {vdd}
+ 0.003505001 0 0.00351 0 0.003510001 {vdd} 0.003515 {vdd} 0.003515001 0 0.00352 0 0.003520001 {vdd}
+ 0.003525 {vdd} 0.003525001 0 0.00353 0 0.003530001 {vdd} 0.003535 {vdd} 0.003535001 0 0.00354 0
+ 0.003540001 {vdd} 0.003545 {vdd} 0.003545001 0 0.00355 0 0.003550001 {vdd} 0.003555 {vdd}
+ 0.003555001 0 0.00356 0 0.003560001 {vdd} 0.003565 {vdd} 0.003565001 0 0.00357 0 0.003570001 {vdd}
+ 0.003575 {vdd} 0.003575001 0 0.00358 0 0.003580001 {vdd} 0.003585 {vdd} 0.003585001 0 0.00359 0
+ 0.003590001 {vdd} 0.003595 {vdd} 0.003595001 0 0.0036 0 0.003600001 {vdd} 0.003605 {vdd}
+ 0.003605001 0 0.00361 0 0.003610001 {vdd} 0.003615 {vdd} 0.003615001 0 0.00362 0 0.003620001 {vdd}
+ 0.003625 {vdd} 0.003625001 0 0.00363 0 0.003630001 {vdd} 0.003635 {vdd} 0.003635001 0 0.00364 0
+ 0.003640001 {vdd} 0.003645 {vdd} 0.003645001 0 0.00365 0 0.003650001 {vdd} 0.003655 {vdd}
+ 0.003655001 0 0.00366 0 0.003660001 {vdd} 0.003665 {vdd} 0.003665001 0 0.00367 0 0.003670001 {vdd}
+ 0.003675 {vdd} 0.003675001 0 0.00368 0 0.003680001 {vdd} 0.003685 {vdd} 0.003685001 0 0.00369 0
+ 0.003690001 {vdd} 0.003695 {vdd} 0.003695001 0 0.0037 0 0.003700001 {vdd} 0.003705 {vdd}
+ 0.003705001 0 0.00371 0 0.003710001 {vdd} 0.003715 {vdd} 0.003715001 0 0.00372 0 0.003720001 {vdd}
+ 0.003725 {vdd} 0.003725001 0 0.00373 0 0.003730001 {vdd} 0.003735 {vdd} 0.003735001 0 0.00374 0
+ 0.003740001 {vdd} 0.003745 {vdd} 0.003745001 0 0.00375 0 0.003750001 {vdd} 0.003755 {vdd}
+ 0.003755001 0 0.00376 0 0.003760001 {vdd} 0.003765 {vdd} 0.003765001 0 0.00377 0 0.003770001 {vdd}
+ 0.003775 {vdd} 0.003775001 0 0.00378 0 0.003780001 {vdd} 0.003785 {vdd} 0.003785001 0 0.00379 0
+ 0.003790001 {vdd} 0.003795 {vdd} 0.003795001 0 0.0038 0 0.003800001 {vdd} 0.003805 {vdd}
+ 0.003805001 0 0.00381 0 0.003810001 {vdd} 0.003815 {vdd} 0.003815001 0 0.00382 0 0.003820001 {vdd}
+ 0.003825 {vdd} 0.003825001 0 0.00383 0 0.003830001 {vdd} 0.003835 {vdd} 0.003835001 0 0.00384 0
+ 0.003840001 {vdd} 0.003845 {vdd} 0.003845001 0 0.00385 0 0.003850001 {vdd} 0.003855 {vdd}
+ 0.003855001 0 0.00386 0 0.003860001 {vdd} 0.003865 {vdd} 0.003865001 0 0.00387 0 0.003870001 {vdd}
+ 0.003875 {vdd} 0.003875001 0 0.00388 0 0.003880001 {vdd} 0.003885 {vdd} 0.003885001 0 0.00389 0
+ 0.003890001 {vdd} 0.003895 {vdd} 0.003895001 0 0.0039 0 0.003900001 {vdd} 0.003905 {vdd}
+ 0.003905001 0 0.00391 0 0.003910001 {vdd} 0.003915 {vdd} 0.003915001 0 0.00392 0 0.003920001 {vdd}
+ 0.003925 {vdd} 0.003925001 0 0.00393 0 0.003930001 {vdd} 0.003935 {vdd} 0.003935001 0 0.00394 0
+ 0.003940001 {vdd} 0.003945 {vdd} 0.003945001 0 0.00395 0 0.003950001 {vdd} 0.003955 {vdd}
+ 0.003955001 0 0.00396 0 0.003960001 {vdd} 0.003965 {vdd} 0.003965001 0 0.00397 0 0.003970001 {vdd}
+ 0.003975 {vdd} 0.003975001 0 0.00398 0 0.003980001 {vdd} 0.003985 {vdd} 0.003985001 0 0.00399 0
+ 0.003990001 {vdd} 0.003995 {vdd} 0.003995001 0 0.004 0 0.004000001 {vdd} 0.004005 {vdd}
+ 0.004005001 0 0.00401 0 0.004010001 {vdd} 0.004015 {vdd} 0.004015001 0 0.00402 0 0.004020001 {vdd}
+ 0.004025 {vdd} 0.004025001 0 0.00403 0 0.004030001 {vdd} 0.004035 {vdd} 0.004035001 0 0.00404 0
+ 0.004040001 {vdd} 0.004045 {vdd} 0.004045001 0 0.00405 0 0.004050001 {vdd} 0.004055 {vdd}
+ 0.004055001 0 0.00406 0 0.004060001 {vdd} 0.004065 {vdd} 0.004065001 0 0.00407 0 0.004070001 {vdd}
+ 0.004075 {vdd} 0.004075001 0 0.00408 0 0.004080001 {vdd} 0.004085 {vdd} 0.004085001 0 0.00409 0
+ 0.004090001 {vdd} 0.004095 {vdd} 0.004095001 0 0.0041 0 0.004100001 {vdd} 0.004105 {vdd}
+ 0.004105001 0 0.00411 0 0.004110001 {vdd} 0.004115 {vdd} 0.004115001 0 0.00412 0 0.004120001 {vdd}
+ 0.004125 {vdd} 0.004125001 0 0.00413 0 0.004130001 {vdd} 0.004135 {vdd} 0.004135001 0 0.00414 0
+ 0.004140001 {vdd} 0.004145 {vdd} 0.004145001 0 0.00415 0 0.004150001 {vdd} 0.004155 {vdd}
+ 0.004155001 0 0.00416 0 0.004160001 {vdd} 0.004165 {vdd} 0.004165001 0 0.00417 0 0.004170001 {vdd}
+ 0.004175 {vdd} 0.004175001 0 0.00418 0 0.004180001 {vdd} 0.004185 {vdd} 0.004185001 0 0.00419 0
+ 0.004190001 {vdd} 0.004195 {vdd} 0.004195001 0 0.0042 0 0.004200001 {vdd} 0.004205 {vdd}
+ 0.004205001 0 0.00421 0 0.004210001 {vdd} 0.004215 {vdd} 0.004215001 0 0.00422 0 0.004220001 {vdd}
+ 0.004225 {vdd} 0.004225001 0 0.00423 0 0.004230001 {vdd} 0.004235 {vdd} 0.004235001 0 0.00424 0
+ 0.004240001 {vdd} 0.004245 {vdd} 0.004245001 0 0.00425 0 0.004250001 {vdd} 0.004255 {vdd}
+ 0.004255001 0 0.00426 0 0.004260001 {vdd} 0.004265 {vdd} 0.004265001 0 0.00427 0 0.004270001 {vdd}
+ 0.004275 {vdd} 0.004275001 0 0.00428 0 0.004280001 {vdd} 0.004285 {vdd} 0.004285001 0 0.00429 0
+ 0.004290001 {vdd} 0.004295 {vdd} 0.004295001 0 0.0043 0 0.004300001 {vdd} 0.004305 {vdd}
+ 0.004305001 0 0.00431 0 0.004310001 {vdd} 0.004315 {vdd} 0.004315001 0 0.00432 0 0.004320001 {vdd}
+ 0.004325 {vdd} 0.004325001 0 0.00433 0 0.004330001 {vdd} 0.004335 {vdd} 0.004335001 0 0.00434 0
+ 0.004340001 {vdd} 0.004345 {vdd} 0.004345001 0 0.00435 0 0.004350001 {vdd} 0.004355 {vdd}
+ 0.004355001 0 0.00436 0 0.004360001 {vdd} 0.004365 {vdd} 0.004365001 0 0.00437 0 0.004370001 {vdd}
+ 0.004375 {vdd} 0.004375001 0 0.00438 0 0.004380001 {vdd} 0.004385 {vdd} 0.004385001 0 0.00439 0
+ 0.004390001 {vdd} 0.004395 {vdd} 0.004395001 0 0.0044 0 0.004400001 {vdd} 0.004405 {vdd}
+ 0.004405001 0 0.00441 0 0.004410001 {vdd} 0.004415 {vdd} 0.004415001 0 0.00442 0 0.004420001 {vdd}
+ 0.004425 {vdd} 0.004425001 0 0.00443 0 0.004430001 {vdd} 0.004435 {vdd} 0.004435001 0 0.00444 0
+ 0.004440001 {vdd} 0.004445 {vdd} 0.004445001 0 0.00445 0 0.004450001 {vdd} 0.004455 {vdd}
+ 0.004455001 0 0.00446 0 0.004460001 {vdd} 0.004465 {vdd} 0.004465001 0 0.00447 0 0.004470001 {vdd}
+ 0.004475 {vdd} 0.004475001 0 0.00448 0 0.004480001 {vdd} 0.004485 {vdd} 0.004485001 0 0.00449 0
+ 0.004490001 {vdd} 0.004495 {vdd} 0.004495001 0 0.0045 0 0.004500001 {vdd} 0.004505 {vdd}
+ 0.004505001 0 0.00451 0 0.004510001 {vdd} 0.004515 {vdd} 0.004515001 0 0.00452 0 0.004520001 {vdd}
+ 0.004525 {vdd} 0.004525001 0 0.00453 0 0.004530001 {vdd} 0.004535 {vdd} 0.004535001 0 0.00454 0
+ 0.004540001 {vdd} 0.004545 {vdd} 0.004545001 0 0.00455 0 0.004550001 {vdd} 0.004555 {vdd}
+ 0.004555001 0 0.00456 0 0.004560001 {vdd} 0.004565 {vdd} 0.004565001 0 0.00457 0 0.004570001 {vdd}
+ 0.004575 {vdd} 0.004575001 0 0.00458 0 0.004580001 {vdd} 0.004585 {vdd} 0.004585001 0 0.00459 0
+ 0.004590001 {vdd} 0.004595 {vdd} 0.004595001 0 0.0046 0 0.004600001 {vdd} 0.004605 {vdd}
+ 0.004605001 0 0.00461 0 0.004610001 {vdd} 0.004615 {vdd} 0.004615001 0 0.00462 0 0.004620001 {vdd}
+ 0.004625 {vdd} 0.004625001 0 0.00463 0 0.004630001 {vdd} 0.004635 {vdd} 0.004635001 0 0.00464 0
+ 0.004640001 {vdd} 0.004645 {vdd} 0.004645001 0 0.00465 0 0.004650001 {vdd} 0.004655 {vdd}
+ 0.004655001 0 0.00466 0 0.004660001 {vdd} 0.004665 {vdd} 0.004665001 0 0.00467 0 0.004670001 {vdd}
+ 0.004675 {vdd} 0.004675001 0 0.00468 0 0.004680001 {vdd} 0.004685 {vdd} 0.004685001 0 0.00469 0
+ 0.004690001 {vdd} 0.004695 {vdd} 0.004695001 0 0.0047 0 0.004700001 {vdd} 0.004705 {vdd}
+ 0.004705001 0 0.00471 0 0.004710001 {vdd} 0.004715 {vdd} 0.004715001 0 0.00472 0 0.004720001 {vdd}
+ 0.004725 {vdd} 0.004725001 0 0.00473 0 0.004730001 {vdd} 0.004735 {vdd} 0.004735001 0 0.00474 0
+ 0.004740001 {vdd} 0.004745 {vdd} 0.004745001 0 0.00475 0 0.004750001 {vdd} 0.004755 {vdd}
+ 0.004755001 0 0.00476 0 0.004760001 {vdd} 0.004765 {vdd} 0.004765001 0 0.00477 0 0.004770001 {vdd}
+ 0.004775 {vdd} 0.004775001 0 0.00478 0 0.004780001 {vdd} 0.004785 {vdd} 0.004785001 0 0.00479 0
+ 0.004790001 {vdd} 0.004795 {vdd} 0.004795001 0 0.0048 0 0.004800001 {vdd} 0.004805 {vdd}
+ 0.004805001 0 0.00481 0 0.004810001 {vdd} 0.004815 {vdd} 0.004815001 0 0.00482 0 0.004820001 {vdd}
+ 0.004825 {vdd} 0.004825001 0 0.00483 0 0.004830001 {vdd} 0.004835 {vdd} 0.004835001 0 0.00484 0
+ 0.004840001 {vdd} 0.004845 {vdd} 0.004845001 0 0.00485 0 0.004850001 {vdd} 0.004855 {vdd}
+ 0.004855001 0 0.00486 0 0.004860001 {vdd} 0.004865 {vdd} 0.004865001 0 0.00487 0 0.004870001 {vdd}
+ 0.004875 {vdd} 0.004875001 0 0.00488 0 0.004880001 {vdd} 0.004885 {vdd} 0.004885001 0 0.00489 0
+ 0.004890001 {vdd} 0.004895 {vdd} 0.004895001 0 0.0049 0 0.004900001 {vdd} 0.004905 {vdd}
+ 0.004905001 0 0.00491 0 0.004910001 {vdd} 0.004915 {vdd} 0.004915001 0 0.00492 0 0.004920001 {vdd}
+ 0.004925 {vdd} 0.004925001 0 0.00493 0 0.004930001 {vdd} 0.004935 {vdd} 0.004935001 0 0.00494 0
+ 0.004940001 {vdd} 0.004945 {vdd} 0.004945001 0 0.00495 0 0.004950001 {vdd} 0.004955 {vdd}
+ 0.004955001 0 0.00496 0 0.004960001 {vdd} 0.004965 {vdd} 0.004965001 0 0.00497 0 0.004970001 {vdd}
+ 0.004975 {vdd} 0.004975001 0 0.00498 0 0.004980001 {vdd} 0.004985 {vdd} 0.004985001 0 0.00499 0
+ 0.004990001 {vdd} 0.004995 {vdd} 0.004995001 0 0.005 0 0.005000001 {vdd} 0.005005 {vdd}
+ 0.005005001 0 0.00501 0 0.005010001 {vdd} 0.005015 {vdd} 0.005015001 0 0.00502 0 0.005020001 {vdd}
+ 0.005025 {vdd} 0.005025001 0 0.00503 0 0.005030001 {vdd} 0.005035 {vdd} 0.005035001 0 0.00504 0
+ 0.005040001 {vdd} 0.005045 {vdd} 0.005045001 0 0.00505 0 0.005050001 {vdd} 0.005055 {vdd}
+ 0.005055001 0 0.00506 0 0.005060001 {vdd} 0.005065 {vdd} 0.005065001 0 0.00507 0 0.005070001 {vdd}
+ 0.005075 {vdd} 0.005075001 0 0.00508 0 0.005080001 {vdd} 0.005085 {vdd} 0.005085001 0 0.00509 0
+ 0.005090001 {vdd} 0.005095 {vdd} 0.005095001 0 0.0051 0 0.005100001 {vdd} 0.005105 {vdd}
+ 0.005105001 0 0.00511 0 0.005110001 {vdd} 0.005115 {vdd} 0.005115001 0 0.00512 0 0.005120001 {vdd}
+ 0.005125 {vdd} 0.005125001 0 0.00513 0 0.005130001 {vdd} 0.005135 {vdd} 0.005135001 0 0.00514 0
+ 0.005140001 {vdd} 0.005145 {vdd} 0.005145001 0 0.00515 0 0.005150001 {vdd} 0.005155 {vdd}
+ 0.005155001 0 0.00516 0 0.005160001 {vdd} 0.005165 {vdd} 0.005165001 0 0.00517 0 0.005170001 {vdd}
+ 0.005175 {vdd} 0.005175001 0 0.00518 0 0.005180001 {vdd} 0.005185 {vdd} 0.005185001 0 0.00519 0
+ 0.005190001 {vdd} 0.005195 {vdd} 0.005195001 0 0.0052 0 0.005200001 {vdd} 0.005205 {vdd}
+ 0.005205001 0 0.00521 0 0.005210001 {vdd} 0.005215 {vdd} 0.005215001 0 0.00522 0 0.005220001 {vdd}
+ 0.005225 {vdd} 0.005225001 0 0.00523 0 0.005230001 {vdd} 0.005235 {vdd} 0.005235001 0 0.00524 0
+ 0.005240001 {vdd} 0.005245 {vdd} 0.005245001 0 0.00525 0 0.005250001 {vdd} 0.005255 {vdd}
+ 0.005255001 0)
Vbs bs 0 pwl(
+ 0 0 1.25e-05 0 1.2501e-05 {vdd} 0.0002625 {vdd} 0.000262501 0 0.0003325 0 0.000332501 {vdd}
+ 0.0005825 {vdd} 0.000582501 0 0.0006525 0 0.000652501 {vdd} 0.0009025 {vdd} 0.000902501 0
+ 0.0009725 0 0.000972501 {vdd} 0.0012225 {vdd} 0.001222501 0 0.0012925 0 0.001292501 {vdd}
+ 0.0015425 {vdd} 0.001542501 0 0.0016125 0 0.001612501 {vdd} 0.0018625 {vdd} 0.001862501 0
+ 0.0019325 0 0.001932501 {vdd} 0.0021825 {vdd} 0.002182501 0 0.0022525 0 0.002252501 {vdd}
+ 0.0025025 {vdd} 0.002502501 0 0.0025825 0 0.002582501 {vdd} 0.0051425 {vdd} 0.005142501 0
+ 0.0051525 0 0.005152501 {vdd} 0.0051625 {vdd} 0.005162501 0 0.0051725 0 0.005172501 {vdd}
+ 0.0051825 {vdd} 0.005182501 0 0.0051925 0 0.005192501 {vdd} 0.0052025 {vdd} 0.005202501 0
+ 0.0052125 0 0.005212501 {vdd} 0.0052225 {vdd} 0.005222501 0 0.0052325 0 0.005232501 {vdd}
+ 0.0052425 {vdd} 0.005242501 0)
Ven en 0 pwl(
+ 0 0 1.25e-05 0 1.2501e-05 {vdd} 0.0025725 {vdd} 0.002572501 0 0.0025825 0 0.002582501 {vdd}
+ 0.0051425 {vdd} 0.005142501 0)
Vstart start 0 pwl(
+ 0 0 2.5e-06 0 2.501e-06 {vdd} 1.25e-05 {vdd} 1.2501e-05 0 0.0025725 0 0.002572501 {vdd}
+ 0.0025825 {vdd} 0.002582501 0 0.0052425 0 0.005242501 {vdd})
Xdut vdd 0 clk bs en start q0 q1 q2 q3 q4 q5 q6 q7 q8 ldx_count

.control
tran 1u 0.00526
meas tran supply find v(vdd) at=1u
meas tran q0_0 find v(q0) at=0.00257125
meas tran q1_0 find v(q1) at=0.00257125
meas tran q2_0 find v(q2) at=0.00257125
meas tran q3_0 find v(q3) at=0.00257125
meas tran q4_0 find v(q4) at=0.00257125
meas tran q5_0 find v(q5) at=0.00257125
meas tran q6_0 find v(q6) at=0.00257125
meas tran q7_0 find v(q7) at=0.00257125
meas tran q8_0 find v(q8) at=0.00257125
let code_0 = (q0_0 gt supply / 2) * 1 + (q1_0 gt supply / 2) * 2 + (q2_0 gt supply / 2) * 4 + (q3_0 gt supply / 2) * 8 + (q4_0 gt supply / 2) * 16 + (q5_0 gt supply / 2) * 32 + (q6_0 gt supply / 2) * 64 + (q7_0 gt supply / 2) * 128 + (q8_0 gt supply / 2) * 256
let off_0 = abs(code_0 - 200)
meas tran q0_1 find v(q0) at=0.00514125
meas tran q1_1 find v(q1) at=0.00514125
meas tran q2_1 find v(q2) at=0.00514125
meas tran q3_1 find v(q3) at=0.00514125
meas tran q4_1 find v(q4) at=0.00514125
meas tran q5_1 find v(q5) at=0.00514125
meas tran q6_1 find v(q6) at=0.00514125
meas tran q7_1 find v(q7) at=0.00514125
meas tran q8_1 find v(q8) at=0.00514125
let code_1 = (q0_1 gt supply / 2) * 1 + (q1_1 gt supply / 2) * 2 + (q2_1 gt supply / 2) * 4 + (q3_1 gt supply / 2) * 8 + (q4_1 gt supply / 2) * 16 + (q5_1 gt supply / 2) * 32 + (q6_1 gt supply / 2) * 64 + (q7_1 gt supply / 2) * 128 + (q8_1 gt supply / 2) * 256
let off_1 = abs(code_1 - 256)
meas tran q0_2 find v(q0) at=0.00524125
meas tran q1_2 find v(q1) at=0.00524125
meas tran q2_2 find v(q2) at=0.00524125
meas tran q3_2 find v(q3) at=0.00524125
meas tran q4_2 find v(q4) at=0.00524125
meas tran q5_2 find v(q5) at=0.00524125
meas tran q6_2 find v(q6) at=0.00524125
meas tran q7_2 find v(q7) at=0.00524125
meas tran q8_2 find v(q8) at=0.00524125
let code_2 = (q0_2 gt supply / 2) * 1 + (q1_2 gt supply / 2) * 2 + (q2_2 gt supply / 2) * 4 + (q3_2 gt supply / 2) * 8 + (q4_2 gt supply / 2) * 16 + (q5_2 gt supply / 2) * 32 + (q6_2 gt supply / 2) * 64 + (q7_2 gt supply / 2) * 128 + (q8_2 gt supply / 2) * 256
let off_2 = abs(code_2 - 256)
meas tran q0_3 find v(q0) at=0.00525125
meas tran q1_3 find v(q1) at=0.00525125
meas tran q2_3 find v(q2) at=0.00525125
meas tran q3_3 find v(q3) at=0.00525125
meas tran q4_3 find v(q4) at=0.00525125
meas tran q5_3 find v(q5) at=0.00525125
meas tran q6_3 find v(q6) at=0.00525125
meas tran q7_3 find v(q7) at=0.00525125
meas tran q8_3 find v(q8) at=0.00525125
let code_3 = (q0_3 gt supply / 2) * 1 + (q1_3 gt supply / 2) * 2 + (q2_3 gt supply / 2) * 4 + (q3_3 gt supply / 2) * 8 + (q4_3 gt supply / 2) * 16 + (q5_3 gt supply / 2) * 32 + (q6_3 gt supply / 2) * 64 + (q7_3 gt supply / 2) * 128 + (q8_3 gt supply / 2) * 256
let off_3 = abs(code_3 - 0)
let count_errors = off_0 + off_1 + off_2 + off_3
print code_0 code_1 code_2 code_3 count_errors
.endc
.end
