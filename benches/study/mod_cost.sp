mod_cost: one conversion of ldx_mod, the loop as one block, at 10 nA unless iin is given
* The code is the number of decisions of 1: BS is held for a whole period from a few ns after each rising
* CLK edge, so its integral over the 256 periods, in periods, rounds to the count.
.param tclk=10u iin=10n

.options method=gear reltol=1e-3 bypass=1 klu

Vsup vdd 0 {vdd}
* sources: Vclk clk 0 clock period=10u edge=1n stop=2572u high={vdd}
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
+ 0.002575 {vdd} 0.002575001 0)
* end of sources
Vstart start 0 pwl(0 {vdd} {tclk - 1n} {vdd} {tclk} 0)

* photodiode
Iph pd 0 {iin}
Xpd 0 pd sky130_fd_pr__photodiode area=40000 perim=800

Xmod vdd 0 clk start pd bs ldx_mod
Bbit bit 0 v = v(bs) / v(vdd)

.control
save v(bit) v(xmod.out) v(xmod.vth) v(xmod.vr)
tran 1u 2572u
meas tran ones integ v(bit) from=10u to=2570u
let code = floor(ones / 10u + 0.5)
print code
rusage all > rusage.txt
shell sed -n -e "s/^Total.analysis.time.*=/cpu_s\\x20=/p" -e "s/^Accepted.timepoints.*=/timepoints\\x20=/p" -e "s/^Rejected.timepoints.*=/rejected\\x20=/p" -e "s/^Transient.iterations.=/iterations\\x20=/p" rusage.txt
.endc
.end
