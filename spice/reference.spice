.subckt celtam_reference IX DRIVE GATE BIAS DOWN ACTIVE VDD VSS

* BANDGAP CORE
* I = dV_BE / R_1 + V_BE / R_2 + I_T in each branch, about 14 uA at tt, of which dV_BE / R_1 is 0.43 (54.6 mV across
* R_1, startup bench); with 8 against 64 and R_1 at 42.3u the shares were 0.38 PTAT, 0.56 V_BE and 0.06 threshold
* current, and the other two were not measured again. The PTAT share is not 0.16, because the X generator's diode
* (weak inversion) falls 25 mV from -40 to 85 C and the drop must make up for it. V_BE / R_2 is the only part that
* follows the HBT corner: it moved a by about 2 % between hbt bcs and wcs at 85 C with 8 against 64, and no ratio of
* R_1 to R_2 takes that away while a keeps its fall (see doc/notes/reference-hbt-skew.md).
* npn13G2 in place of pnpMPA: 0.78 V at -40 C and wcs against 0.86 V leaves 0.3 V for the PMOS mirror at 1.08 V.
* Self-heating is off on every junction (selft=0), because the kit's thermal node stalls at zero current and in
* the cold; at 1 uA a junction it would add under 0.01 K.
* The unit junction is repeated, since each instance draws its own area mismatch (10 % sigma in the kit).
* With 8 against 64 the junctions carried 1.9 mV of sigma(X - V_S) at slow_hot, the largest share; four times the
* units halve it.
xm1 single_node GATE VDD VDD sg13_lv_pmos w=64u l=4u ng=8 $ Vdsat near 0.12 V under 0.3 V of headroom at slow_cold
xm2 ratio_node GATE VDD VDD sg13_lv_pmos w=64u l=4u ng=8 $ as xm1
xq1 single_node single_node VSS VSS npn13G2 Nx=1 selft=0 $ 32 unit junctions against 256, N = 8
xq2 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq3 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq4 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq5 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq6 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq7 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq8 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq9 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq10 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq11 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq12 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq13 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq14 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq15 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq16 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq17 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq18 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq19 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq20 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq21 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq22 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq23 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq24 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq25 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq26 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq27 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq28 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq29 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq30 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq31 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq32 single_node single_node VSS VSS npn13G2 Nx=1 selft=0
xq33 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq34 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq35 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq36 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq37 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq38 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq39 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq40 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq41 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq42 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq43 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq44 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq45 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq46 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq47 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq48 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq49 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq50 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq51 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq52 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq53 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq54 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq55 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq56 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq57 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq58 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq59 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq60 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq61 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq62 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq63 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq64 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq65 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq66 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq67 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq68 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq69 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq70 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq71 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq72 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq73 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq74 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq75 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq76 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq77 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq78 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq79 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq80 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq81 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq82 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq83 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq84 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq85 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq86 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq87 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq88 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq89 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq90 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq91 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq92 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq93 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq94 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq95 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq96 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq97 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq98 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq99 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq100 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq101 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq102 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq103 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq104 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq105 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq106 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq107 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq108 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq109 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq110 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq111 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq112 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq113 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq114 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq115 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq116 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq117 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq118 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq119 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq120 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq121 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq122 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq123 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq124 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq125 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq126 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq127 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq128 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq129 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq130 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq131 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq132 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq133 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq134 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq135 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq136 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq137 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq138 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq139 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq140 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq141 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq142 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq143 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq144 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq145 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq146 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq147 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq148 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq149 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq150 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq151 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq152 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq153 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq154 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq155 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq156 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq157 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq158 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq159 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq160 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq161 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq162 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq163 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq164 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq165 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq166 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq167 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq168 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq169 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq170 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq171 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq172 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq173 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq174 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq175 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq176 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq177 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq178 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq179 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq180 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq181 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq182 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq183 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq184 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq185 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq186 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq187 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq188 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq189 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq190 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq191 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq192 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq193 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq194 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq195 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq196 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq197 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq198 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq199 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq200 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq201 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq202 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq203 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq204 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq205 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq206 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq207 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq208 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq209 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq210 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq211 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq212 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq213 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq214 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq215 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq216 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq217 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq218 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq219 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq220 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq221 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq222 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq223 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq224 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq225 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq226 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq227 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq228 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq229 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq230 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq231 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq232 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq233 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq234 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq235 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq236 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq237 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq238 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq239 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq240 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq241 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq242 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq243 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq244 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq245 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq246 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq247 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq248 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq249 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq250 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq251 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq252 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq253 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq254 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq255 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq256 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq257 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq258 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq259 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq260 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq261 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq262 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq263 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq264 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq265 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq266 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq267 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq268 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq269 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq270 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq271 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq272 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq273 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq274 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq275 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq276 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq277 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq278 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq279 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq280 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq281 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq282 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq283 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq284 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq285 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq286 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq287 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
xq288 ratio_emitter ratio_emitter VSS VSS npn13G2 Nx=1 selft=0
* R_1, R_2 and the X generator's R_A are rppd of one width, so a = R_A I_X is a ratio times junction voltages.
* R_1 sets the PTAT share and the slope of a(T), R_3 below the share that follows the MOS process.
* At a quarter of the density V_BE / R_2 loses V_T ln 4 / R_2, a PTAT part, which R_1 gives back (42.3u at 8 against 64).
xr1 ratio_node ratio_emitter VSS rppd w=1u l=35.1u $ R_1, about 9.1 kohm; sets the slope of a(T), tilted for 1.2 % more a at 85 C
xr2 single_node VSS VSS rppd w=1u l=340u $ R_2, about 88 kohm; sets the V_BE share, 0.56 at tt
xr3 ratio_node VSS VSS rppd w=1u l=340u $ R_2, as xr2
* With 288 junctions the operating point took over 5 minutes of gmin stepping at slow_cold (under 1 s with 72),
* so the nodes get guesses in the started state, and it takes about 2 s. The start-up bench's ramp starts from zero.
.nodeset v(single_node)=0.65 v(ratio_node)=0.65 v(ratio_emitter)=0.6
* Node 1 carries more capacitance than node 2, so the positive path through node 1 fades first.
xc1 single_node VSS cap_cmim w=36u l=36u $ about 1.95 pF; 3 pF slowed the start-up at slow_cold to 1.8 us

* THRESHOLD CURRENT
* V_GS of a quad device over R_3, sunk equally from both nodes, so that I_X gains a falling term that follows the
* quad's process: it raises a at ss and lowers it at ff, where the rest of a sat 5.8 mV lower at ss (85 C, same HBT
* corner), so that the MOS and HBT spreads no longer add at the skews. Equal sinks leave the junction currents equal.
* Its share is small, because V_T moves 0.1 V between ss and ff.
xm19 threshold_drain GATE VDD VDD sg13_lv_pmos w=8u l=4u ng=1 $ an eighth of a core unit, so the cell is off while the core is
xm20 threshold_drain threshold_node VSS VSS sg13_lv_nmos w=10u l=0.25u ng=4 $ a quad device; V_GS 0.15 to 0.36 V in weak inversion
xm21 threshold_mirror threshold_drain threshold_node VSS sg13_lv_nmos w=4u l=2u ng=1 $ holds xm20's V_GS across R_3
xr4 threshold_node VSS VSS rppd w=1u l=338u $ R_3, about 87 kohm; about 2.9 uA at tt, a quarter of it sunk at each node
xm22 threshold_mirror threshold_mirror VDD VDD sg13_lv_pmos w=16u l=4u ng=2 $ two units
xm23 threshold_sink_gate threshold_mirror VDD VDD sg13_lv_pmos w=8u l=4u ng=1 $ one unit
* Each node has its own mirror output. Two followers on one R_3 steered its whole current to the higher node during
* start-up, pulled node 1 under node 2 and held the core in its dead zone for over 3 us at slow_cold.
xm24 threshold_sink_gate threshold_sink_gate VSS VSS sg13_lv_nmos w=4u l=16u ng=2 $ two long units, for matched sinks
xm25 single_node threshold_sink_gate VSS VSS sg13_lv_nmos w=2u l=16u ng=1 $ one unit, about 0.76 uA at tt
xm26 ratio_node threshold_sink_gate VSS VSS sg13_lv_nmos w=2u l=16u ng=1 $ as xm25

* OUTPUT MIRROR
* two core units, about 26 uA at tt. Its drain (X) moves with VDD as the core's drains do, so no cascode is needed
* (0.27 V at slow_cold leaves no room for one). At 2u long the copy error moved a by about 1.3 mV between ss and ff.
xm3 IX GATE VDD VDD sg13_lv_pmos w=64u l=4u ng=8
xm4 IX GATE VDD VDD sg13_lv_pmos w=64u l=4u ng=8

* AMPLIFIER
* NMOS input pair, since both inputs sit at 0.55 to 0.8 V. More current raises node 2 above node 1,
* so node 2 drives the mirror side and the output rises to turn the PMOS mirror down.
* The tail slews the mirror gate (about 12 pF) at start-up; 3 uA took 2.4 us at slow_cold.
xm7 amplifier_tail BIAS amplifier_degeneration VSS sg13_lv_nmos w=2u l=2u ng=1 $ half an IREF unit, 12.5 uA
xr7 amplifier_degeneration VSS VSS rppd w=0.5u l=3.5u
xm8 amplifier_mirror ratio_node amplifier_source2 VSS sg13_lv_nmos w=40u l=8u ng=8 $ 320 um^2 for 0.31 mV sigma of the pair
xm9 DRIVE single_node amplifier_source1 VSS sg13_lv_nmos w=40u l=8u ng=8
* The pair is degenerated to halve its gm and with it the crossover (about 1.6 MHz in place of 2.5 MHz cold), for
* 70 deg or more at every corner and crossing; without it, 56 deg at ff_wcs_cold. The slew current stays the tail's.
xr8 amplifier_source2 amplifier_tail VSS rppd w=2u l=30u $ about 3.9 kohm, wide for matching
xr9 amplifier_source1 amplifier_tail VSS rppd w=2u l=30u $ as xr8
* at the core mirror's current density, so the output rests at the core's gate voltage
xm10 amplifier_mirror amplifier_mirror VDD VDD sg13_lv_pmos w=32u l=4u ng=4
xm11 DRIVE amplifier_mirror VDD VDD sg13_lv_pmos w=32u l=4u ng=4

* START-UP
* A comparator senses the drop across R_1, which exists only when the junctions conduct. Its pair is 1 : 2, so it
* reads a drop below about 24 mV (27 C) as off, against 42 to 64 mV when started. While off, the injector feeds
* node 1 from VDD; node 1 above node 2 turns the mirror on. Started, the injector's gate falls below its source.
xm12 startup_tail BIAS startup_degeneration VSS sg13_lv_nmos w=1u l=4u ng=1 $ an eighth of an IREF unit, 3 uA
xr12 startup_degeneration VSS VSS rppd w=0.5u l=14u
xm13 kick ratio_node startup_tail VSS sg13_lv_nmos w=8u l=1u ng=2 $ wide for weak inversion, where the 1 : 2 ratio is n V_T ln 2
xm14 startup_mirror ratio_emitter startup_tail VSS sg13_lv_nmos w=16u l=1u ng=4 $ twice xm13
xm15 startup_mirror startup_mirror VDD VDD sg13_lv_pmos w=2u l=2u ng=1
xm16 kick startup_mirror VDD VDD sg13_lv_pmos w=2u l=2u ng=1
* With every node at 0 V the pair is off, so a weak pull-up holds the injector on.
* Its gate is on DOWN, so that it is cut in power-down rather than fighting the injector's pull-down there.
xm17 kick DOWN VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1 $ near 0.1 uA, well under the pair's pull-down when started
xm18 VDD kick single_node VSS sg13_lv_nmos w=0.5u l=2u ng=1 $ injector, its gate 0.14 to 0.36 V under its source when started

* POWER-DOWN SWITCHES
* The tails hang on BIAS, which the replica pulls to VSS. The core leaves power-down in its zero state with the supply
* present, so on release the weak pull-up and the injector must start it; the wake bench checks that.
xm27 GATE ACTIVE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ mirror gate; the core, output and threshold mirrors off
xm28 kick DOWN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ injector held off

.ends celtam_reference
