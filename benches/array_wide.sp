Wide feedback array alone: string resistance of the 1 GOhm string through the drawn array

* electrode end on node 0 as the virtual ground, substrate {vg} below it
vvss vss 0 {-vg}
vout vout 0 0
xstring 0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25
+ s26 s27 s28 s29 s30 s31 s32 s33 s34 s35 s36 s37 s38 s39 s40 s41 s42 s43 s44 s45 s46 s47 s48 s49
+ s50 s51 s52 s53 s54 s55 s56 s57 s58 s59 s60 s61 s62 s63 s64 s65 s66 s67 s68 s69 s70 s71 s72 s73
+ s74 s75 s76 s77 s78 s79 s80 s81 s82 s83 s84 s85 s86 s87 s88 s89 s90 s91 s92 s93 s94 s95 s96 s97
+ s98 s99 s100 s101 s102 s103 s104 s105 s106 s107 s108 s109 s110 s111 s112 s113 s114 s115 s116 s117
+ s118 s119 s120 s121 s122 s123 s124 s125 s126 s127 s128 s129 s130 s131 s132 s133 s134 s135 s136
+ s137 s138 s139 s140 s141 s142 s143 s144 s145 s146 s147 s148 s149 s150 s151 s152 s153 s154 s155
+ s156 s157 s158 s159 s160 s161 s162 s163 s164 s165 s166 s167 s168 s169 s170 s171 s172 s173 s174
+ s175 s176 s177 s178 s179 s180 s181 s182 s183 s184 s185 s186 s187 s188 s189 s190 s191 s192 s193
+ s194 s195 s196 s197 s198 s199 s200 s201 s202 s203 s204 s205 s206 s207 s208 s209 s210 s211 s212
+ s213 s214 s215 s216 s217 s218 s219 s220 s221 s222 s223 s224 s225 s226 s227 s228 s229 s230 s231
+ s232 s233 s234 s235 s236 s237 s238 s239 s240 s241 s242 s243 s244 s245 s246 s247 s248 s249 s250
+ s251 s252 s253 s254 s255 s256 s257 s258 s259 s260 s261 s262 s263 s264 s265 s266 s267 s268 s269
+ s270 s271 s272 s273 s274 s275 s276 s277 s278 s279 vout vss feedback_array_wide

* n-well junction of every unit, as in feedback_network_wide; the well must be
* the generator's WIDE_WELL_X_UM by WIDE_WELL_Y_UM, which the tests compare
.param wide_well_x=21.8u wide_well_y=20.23u
xwell0 0 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell1 s1 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell2 s2 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell3 s3 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell4 s4 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell5 s5 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell6 s6 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell7 s7 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell8 s8 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell9 s9 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell10 s10 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell11 s11 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell12 s12 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell13 s13 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell14 s14 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell15 s15 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell16 s16 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell17 s17 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell18 s18 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell19 s19 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell20 s20 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell21 s21 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell22 s22 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell23 s23 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell24 s24 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell25 s25 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell26 s26 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell27 s27 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell28 s28 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell29 s29 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell30 s30 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell31 s31 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell32 s32 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell33 s33 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell34 s34 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell35 s35 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell36 s36 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell37 s37 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell38 s38 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell39 s39 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell40 s40 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell41 s41 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell42 s42 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell43 s43 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell44 s44 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell45 s45 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell46 s46 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell47 s47 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell48 s48 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell49 s49 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell50 s50 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell51 s51 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell52 s52 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell53 s53 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell54 s54 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell55 s55 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell56 s56 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell57 s57 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell58 s58 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell59 s59 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell60 s60 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell61 s61 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell62 s62 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell63 s63 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell64 s64 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell65 s65 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell66 s66 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell67 s67 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell68 s68 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell69 s69 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell70 s70 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell71 s71 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell72 s72 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell73 s73 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell74 s74 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell75 s75 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell76 s76 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell77 s77 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell78 s78 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell79 s79 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell80 s80 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell81 s81 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell82 s82 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell83 s83 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell84 s84 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell85 s85 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell86 s86 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell87 s87 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell88 s88 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell89 s89 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell90 s90 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell91 s91 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell92 s92 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell93 s93 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell94 s94 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell95 s95 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell96 s96 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell97 s97 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell98 s98 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell99 s99 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell100 s100 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell101 s101 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell102 s102 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell103 s103 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell104 s104 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell105 s105 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell106 s106 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell107 s107 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell108 s108 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell109 s109 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell110 s110 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell111 s111 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell112 s112 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell113 s113 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell114 s114 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell115 s115 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell116 s116 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell117 s117 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell118 s118 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell119 s119 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell120 s120 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell121 s121 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell122 s122 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell123 s123 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell124 s124 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell125 s125 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell126 s126 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell127 s127 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell128 s128 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell129 s129 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell130 s130 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell131 s131 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell132 s132 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell133 s133 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell134 s134 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell135 s135 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell136 s136 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell137 s137 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell138 s138 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell139 s139 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell140 s140 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell141 s141 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell142 s142 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell143 s143 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell144 s144 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell145 s145 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell146 s146 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell147 s147 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell148 s148 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell149 s149 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell150 s150 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell151 s151 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell152 s152 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell153 s153 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell154 s154 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell155 s155 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell156 s156 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell157 s157 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell158 s158 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell159 s159 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell160 s160 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell161 s161 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell162 s162 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell163 s163 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell164 s164 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell165 s165 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell166 s166 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell167 s167 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell168 s168 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell169 s169 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell170 s170 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell171 s171 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell172 s172 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell173 s173 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell174 s174 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell175 s175 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell176 s176 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell177 s177 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell178 s178 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell179 s179 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell180 s180 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell181 s181 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell182 s182 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell183 s183 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell184 s184 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell185 s185 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell186 s186 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell187 s187 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell188 s188 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell189 s189 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell190 s190 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell191 s191 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell192 s192 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell193 s193 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell194 s194 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell195 s195 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell196 s196 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell197 s197 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell198 s198 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell199 s199 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell200 s200 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell201 s201 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell202 s202 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell203 s203 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell204 s204 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell205 s205 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell206 s206 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell207 s207 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell208 s208 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell209 s209 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell210 s210 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell211 s211 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell212 s212 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell213 s213 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell214 s214 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell215 s215 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell216 s216 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell217 s217 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell218 s218 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell219 s219 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell220 s220 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell221 s221 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell222 s222 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell223 s223 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell224 s224 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell225 s225 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell226 s226 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell227 s227 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell228 s228 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell229 s229 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell230 s230 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell231 s231 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell232 s232 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell233 s233 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell234 s234 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell235 s235 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell236 s236 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell237 s237 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell238 s238 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell239 s239 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell240 s240 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell241 s241 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell242 s242 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell243 s243 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell244 s244 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell245 s245 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell246 s246 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell247 s247 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell248 s248 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell249 s249 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell250 s250 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell251 s251 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell252 s252 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell253 s253 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell254 s254 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell255 s255 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell256 s256 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell257 s257 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell258 s258 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell259 s259 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell260 s260 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell261 s261 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell262 s262 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell263 s263 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell264 s264 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell265 s265 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell266 s266 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell267 s267 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell268 s268 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell269 s269 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell270 s270 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell271 s271 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell272 s272 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell273 s273 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell274 s274 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell275 s275 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell276 s276 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell277 s277 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell278 s278 vss ddnwpsub w={wide_well_x} l={wide_well_y}
xwell279 s279 vss ddnwpsub w={wide_well_x} l={wide_well_y}

* points at -10 and +10 mV, so the wells' leakage cancels in the difference
.options gmin=1e-15 abstol=1e-15 reltol=1e-3 vntol=1e-6
.control
dc vout -10m 10m 20m
let r_gohm = -20e-3/(i(vout)[1] - i(vout)[0])/1e9
echo r_gohm = $&r_gohm
.endc

.end
