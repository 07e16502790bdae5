.subckt celtam_reference X GENERATOR DRIVE GATE BIAS DOWN ACTIVE VDD VSS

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
* RATIO RESISTORS
* a = R_A I_X is a ratio of resistors times junction voltages, so R_1, both R_2, R_3 and the X generator's R_A are
* whole numbers of one rppd segment, drawn as one interleaved array.
* R_1 sets the PTAT share and the slope of a(T), R_2 the V_BE share, R_3 below the share that follows the MOS process.
* At a quarter of the density V_BE / R_2 loses V_T ln 4 / R_2, a PTAT part, which R_1 gives back.
* One segment, w=1u l=3.24u, about 0.9 kohm with its two heads: 8 of them make the single R_A's 7.2 kohm.
* R_A, 8 segments, about 7.2 kohm; R_1 to R_A is 10 to 8, 1.25, where the single resistors had 1.258
xra1 X ra1 VSS rppd w=1u l=3.24u
xra2 ra1 ra2 VSS rppd w=1u l=3.24u
xra3 ra2 ra3 VSS rppd w=1u l=3.24u
xra4 ra3 ra4 VSS rppd w=1u l=3.24u
xra5 ra4 ra5 VSS rppd w=1u l=3.24u
xra6 ra5 ra6 VSS rppd w=1u l=3.24u
xra7 ra6 ra7 VSS rppd w=1u l=3.24u
xra8 ra7 GENERATOR VSS rppd w=1u l=3.24u
* R_1, 10 segments, about 9.0 kohm; sets the slope of a(T)
xr1_1 ratio_node r1_1 VSS rppd w=1u l=3.24u
xr1_2 r1_1 r1_2 VSS rppd w=1u l=3.24u
xr1_3 r1_2 r1_3 VSS rppd w=1u l=3.24u
xr1_4 r1_3 r1_4 VSS rppd w=1u l=3.24u
xr1_5 r1_4 r1_5 VSS rppd w=1u l=3.24u
xr1_6 r1_5 r1_6 VSS rppd w=1u l=3.24u
xr1_7 r1_6 r1_7 VSS rppd w=1u l=3.24u
xr1_8 r1_7 r1_8 VSS rppd w=1u l=3.24u
xr1_9 r1_8 r1_9 VSS rppd w=1u l=3.24u
xr1_10 r1_9 ratio_emitter VSS rppd w=1u l=3.24u
* R_2, 99 segments, about 89 kohm; sets the V_BE share
xr2_1 single_node r2_1 VSS rppd w=1u l=3.24u
xr2_2 r2_1 r2_2 VSS rppd w=1u l=3.24u
xr2_3 r2_2 r2_3 VSS rppd w=1u l=3.24u
xr2_4 r2_3 r2_4 VSS rppd w=1u l=3.24u
xr2_5 r2_4 r2_5 VSS rppd w=1u l=3.24u
xr2_6 r2_5 r2_6 VSS rppd w=1u l=3.24u
xr2_7 r2_6 r2_7 VSS rppd w=1u l=3.24u
xr2_8 r2_7 r2_8 VSS rppd w=1u l=3.24u
xr2_9 r2_8 r2_9 VSS rppd w=1u l=3.24u
xr2_10 r2_9 r2_10 VSS rppd w=1u l=3.24u
xr2_11 r2_10 r2_11 VSS rppd w=1u l=3.24u
xr2_12 r2_11 r2_12 VSS rppd w=1u l=3.24u
xr2_13 r2_12 r2_13 VSS rppd w=1u l=3.24u
xr2_14 r2_13 r2_14 VSS rppd w=1u l=3.24u
xr2_15 r2_14 r2_15 VSS rppd w=1u l=3.24u
xr2_16 r2_15 r2_16 VSS rppd w=1u l=3.24u
xr2_17 r2_16 r2_17 VSS rppd w=1u l=3.24u
xr2_18 r2_17 r2_18 VSS rppd w=1u l=3.24u
xr2_19 r2_18 r2_19 VSS rppd w=1u l=3.24u
xr2_20 r2_19 r2_20 VSS rppd w=1u l=3.24u
xr2_21 r2_20 r2_21 VSS rppd w=1u l=3.24u
xr2_22 r2_21 r2_22 VSS rppd w=1u l=3.24u
xr2_23 r2_22 r2_23 VSS rppd w=1u l=3.24u
xr2_24 r2_23 r2_24 VSS rppd w=1u l=3.24u
xr2_25 r2_24 r2_25 VSS rppd w=1u l=3.24u
xr2_26 r2_25 r2_26 VSS rppd w=1u l=3.24u
xr2_27 r2_26 r2_27 VSS rppd w=1u l=3.24u
xr2_28 r2_27 r2_28 VSS rppd w=1u l=3.24u
xr2_29 r2_28 r2_29 VSS rppd w=1u l=3.24u
xr2_30 r2_29 r2_30 VSS rppd w=1u l=3.24u
xr2_31 r2_30 r2_31 VSS rppd w=1u l=3.24u
xr2_32 r2_31 r2_32 VSS rppd w=1u l=3.24u
xr2_33 r2_32 r2_33 VSS rppd w=1u l=3.24u
xr2_34 r2_33 r2_34 VSS rppd w=1u l=3.24u
xr2_35 r2_34 r2_35 VSS rppd w=1u l=3.24u
xr2_36 r2_35 r2_36 VSS rppd w=1u l=3.24u
xr2_37 r2_36 r2_37 VSS rppd w=1u l=3.24u
xr2_38 r2_37 r2_38 VSS rppd w=1u l=3.24u
xr2_39 r2_38 r2_39 VSS rppd w=1u l=3.24u
xr2_40 r2_39 r2_40 VSS rppd w=1u l=3.24u
xr2_41 r2_40 r2_41 VSS rppd w=1u l=3.24u
xr2_42 r2_41 r2_42 VSS rppd w=1u l=3.24u
xr2_43 r2_42 r2_43 VSS rppd w=1u l=3.24u
xr2_44 r2_43 r2_44 VSS rppd w=1u l=3.24u
xr2_45 r2_44 r2_45 VSS rppd w=1u l=3.24u
xr2_46 r2_45 r2_46 VSS rppd w=1u l=3.24u
xr2_47 r2_46 r2_47 VSS rppd w=1u l=3.24u
xr2_48 r2_47 r2_48 VSS rppd w=1u l=3.24u
xr2_49 r2_48 r2_49 VSS rppd w=1u l=3.24u
xr2_50 r2_49 r2_50 VSS rppd w=1u l=3.24u
xr2_51 r2_50 r2_51 VSS rppd w=1u l=3.24u
xr2_52 r2_51 r2_52 VSS rppd w=1u l=3.24u
xr2_53 r2_52 r2_53 VSS rppd w=1u l=3.24u
xr2_54 r2_53 r2_54 VSS rppd w=1u l=3.24u
xr2_55 r2_54 r2_55 VSS rppd w=1u l=3.24u
xr2_56 r2_55 r2_56 VSS rppd w=1u l=3.24u
xr2_57 r2_56 r2_57 VSS rppd w=1u l=3.24u
xr2_58 r2_57 r2_58 VSS rppd w=1u l=3.24u
xr2_59 r2_58 r2_59 VSS rppd w=1u l=3.24u
xr2_60 r2_59 r2_60 VSS rppd w=1u l=3.24u
xr2_61 r2_60 r2_61 VSS rppd w=1u l=3.24u
xr2_62 r2_61 r2_62 VSS rppd w=1u l=3.24u
xr2_63 r2_62 r2_63 VSS rppd w=1u l=3.24u
xr2_64 r2_63 r2_64 VSS rppd w=1u l=3.24u
xr2_65 r2_64 r2_65 VSS rppd w=1u l=3.24u
xr2_66 r2_65 r2_66 VSS rppd w=1u l=3.24u
xr2_67 r2_66 r2_67 VSS rppd w=1u l=3.24u
xr2_68 r2_67 r2_68 VSS rppd w=1u l=3.24u
xr2_69 r2_68 r2_69 VSS rppd w=1u l=3.24u
xr2_70 r2_69 r2_70 VSS rppd w=1u l=3.24u
xr2_71 r2_70 r2_71 VSS rppd w=1u l=3.24u
xr2_72 r2_71 r2_72 VSS rppd w=1u l=3.24u
xr2_73 r2_72 r2_73 VSS rppd w=1u l=3.24u
xr2_74 r2_73 r2_74 VSS rppd w=1u l=3.24u
xr2_75 r2_74 r2_75 VSS rppd w=1u l=3.24u
xr2_76 r2_75 r2_76 VSS rppd w=1u l=3.24u
xr2_77 r2_76 r2_77 VSS rppd w=1u l=3.24u
xr2_78 r2_77 r2_78 VSS rppd w=1u l=3.24u
xr2_79 r2_78 r2_79 VSS rppd w=1u l=3.24u
xr2_80 r2_79 r2_80 VSS rppd w=1u l=3.24u
xr2_81 r2_80 r2_81 VSS rppd w=1u l=3.24u
xr2_82 r2_81 r2_82 VSS rppd w=1u l=3.24u
xr2_83 r2_82 r2_83 VSS rppd w=1u l=3.24u
xr2_84 r2_83 r2_84 VSS rppd w=1u l=3.24u
xr2_85 r2_84 r2_85 VSS rppd w=1u l=3.24u
xr2_86 r2_85 r2_86 VSS rppd w=1u l=3.24u
xr2_87 r2_86 r2_87 VSS rppd w=1u l=3.24u
xr2_88 r2_87 r2_88 VSS rppd w=1u l=3.24u
xr2_89 r2_88 r2_89 VSS rppd w=1u l=3.24u
xr2_90 r2_89 r2_90 VSS rppd w=1u l=3.24u
xr2_91 r2_90 r2_91 VSS rppd w=1u l=3.24u
xr2_92 r2_91 r2_92 VSS rppd w=1u l=3.24u
xr2_93 r2_92 r2_93 VSS rppd w=1u l=3.24u
xr2_94 r2_93 r2_94 VSS rppd w=1u l=3.24u
xr2_95 r2_94 r2_95 VSS rppd w=1u l=3.24u
xr2_96 r2_95 r2_96 VSS rppd w=1u l=3.24u
xr2_97 r2_96 r2_97 VSS rppd w=1u l=3.24u
xr2_98 r2_97 r2_98 VSS rppd w=1u l=3.24u
xr2_99 r2_98 VSS VSS rppd w=1u l=3.24u
* R_2, as the first
xr3_1 ratio_node r3_1 VSS rppd w=1u l=3.24u
xr3_2 r3_1 r3_2 VSS rppd w=1u l=3.24u
xr3_3 r3_2 r3_3 VSS rppd w=1u l=3.24u
xr3_4 r3_3 r3_4 VSS rppd w=1u l=3.24u
xr3_5 r3_4 r3_5 VSS rppd w=1u l=3.24u
xr3_6 r3_5 r3_6 VSS rppd w=1u l=3.24u
xr3_7 r3_6 r3_7 VSS rppd w=1u l=3.24u
xr3_8 r3_7 r3_8 VSS rppd w=1u l=3.24u
xr3_9 r3_8 r3_9 VSS rppd w=1u l=3.24u
xr3_10 r3_9 r3_10 VSS rppd w=1u l=3.24u
xr3_11 r3_10 r3_11 VSS rppd w=1u l=3.24u
xr3_12 r3_11 r3_12 VSS rppd w=1u l=3.24u
xr3_13 r3_12 r3_13 VSS rppd w=1u l=3.24u
xr3_14 r3_13 r3_14 VSS rppd w=1u l=3.24u
xr3_15 r3_14 r3_15 VSS rppd w=1u l=3.24u
xr3_16 r3_15 r3_16 VSS rppd w=1u l=3.24u
xr3_17 r3_16 r3_17 VSS rppd w=1u l=3.24u
xr3_18 r3_17 r3_18 VSS rppd w=1u l=3.24u
xr3_19 r3_18 r3_19 VSS rppd w=1u l=3.24u
xr3_20 r3_19 r3_20 VSS rppd w=1u l=3.24u
xr3_21 r3_20 r3_21 VSS rppd w=1u l=3.24u
xr3_22 r3_21 r3_22 VSS rppd w=1u l=3.24u
xr3_23 r3_22 r3_23 VSS rppd w=1u l=3.24u
xr3_24 r3_23 r3_24 VSS rppd w=1u l=3.24u
xr3_25 r3_24 r3_25 VSS rppd w=1u l=3.24u
xr3_26 r3_25 r3_26 VSS rppd w=1u l=3.24u
xr3_27 r3_26 r3_27 VSS rppd w=1u l=3.24u
xr3_28 r3_27 r3_28 VSS rppd w=1u l=3.24u
xr3_29 r3_28 r3_29 VSS rppd w=1u l=3.24u
xr3_30 r3_29 r3_30 VSS rppd w=1u l=3.24u
xr3_31 r3_30 r3_31 VSS rppd w=1u l=3.24u
xr3_32 r3_31 r3_32 VSS rppd w=1u l=3.24u
xr3_33 r3_32 r3_33 VSS rppd w=1u l=3.24u
xr3_34 r3_33 r3_34 VSS rppd w=1u l=3.24u
xr3_35 r3_34 r3_35 VSS rppd w=1u l=3.24u
xr3_36 r3_35 r3_36 VSS rppd w=1u l=3.24u
xr3_37 r3_36 r3_37 VSS rppd w=1u l=3.24u
xr3_38 r3_37 r3_38 VSS rppd w=1u l=3.24u
xr3_39 r3_38 r3_39 VSS rppd w=1u l=3.24u
xr3_40 r3_39 r3_40 VSS rppd w=1u l=3.24u
xr3_41 r3_40 r3_41 VSS rppd w=1u l=3.24u
xr3_42 r3_41 r3_42 VSS rppd w=1u l=3.24u
xr3_43 r3_42 r3_43 VSS rppd w=1u l=3.24u
xr3_44 r3_43 r3_44 VSS rppd w=1u l=3.24u
xr3_45 r3_44 r3_45 VSS rppd w=1u l=3.24u
xr3_46 r3_45 r3_46 VSS rppd w=1u l=3.24u
xr3_47 r3_46 r3_47 VSS rppd w=1u l=3.24u
xr3_48 r3_47 r3_48 VSS rppd w=1u l=3.24u
xr3_49 r3_48 r3_49 VSS rppd w=1u l=3.24u
xr3_50 r3_49 r3_50 VSS rppd w=1u l=3.24u
xr3_51 r3_50 r3_51 VSS rppd w=1u l=3.24u
xr3_52 r3_51 r3_52 VSS rppd w=1u l=3.24u
xr3_53 r3_52 r3_53 VSS rppd w=1u l=3.24u
xr3_54 r3_53 r3_54 VSS rppd w=1u l=3.24u
xr3_55 r3_54 r3_55 VSS rppd w=1u l=3.24u
xr3_56 r3_55 r3_56 VSS rppd w=1u l=3.24u
xr3_57 r3_56 r3_57 VSS rppd w=1u l=3.24u
xr3_58 r3_57 r3_58 VSS rppd w=1u l=3.24u
xr3_59 r3_58 r3_59 VSS rppd w=1u l=3.24u
xr3_60 r3_59 r3_60 VSS rppd w=1u l=3.24u
xr3_61 r3_60 r3_61 VSS rppd w=1u l=3.24u
xr3_62 r3_61 r3_62 VSS rppd w=1u l=3.24u
xr3_63 r3_62 r3_63 VSS rppd w=1u l=3.24u
xr3_64 r3_63 r3_64 VSS rppd w=1u l=3.24u
xr3_65 r3_64 r3_65 VSS rppd w=1u l=3.24u
xr3_66 r3_65 r3_66 VSS rppd w=1u l=3.24u
xr3_67 r3_66 r3_67 VSS rppd w=1u l=3.24u
xr3_68 r3_67 r3_68 VSS rppd w=1u l=3.24u
xr3_69 r3_68 r3_69 VSS rppd w=1u l=3.24u
xr3_70 r3_69 r3_70 VSS rppd w=1u l=3.24u
xr3_71 r3_70 r3_71 VSS rppd w=1u l=3.24u
xr3_72 r3_71 r3_72 VSS rppd w=1u l=3.24u
xr3_73 r3_72 r3_73 VSS rppd w=1u l=3.24u
xr3_74 r3_73 r3_74 VSS rppd w=1u l=3.24u
xr3_75 r3_74 r3_75 VSS rppd w=1u l=3.24u
xr3_76 r3_75 r3_76 VSS rppd w=1u l=3.24u
xr3_77 r3_76 r3_77 VSS rppd w=1u l=3.24u
xr3_78 r3_77 r3_78 VSS rppd w=1u l=3.24u
xr3_79 r3_78 r3_79 VSS rppd w=1u l=3.24u
xr3_80 r3_79 r3_80 VSS rppd w=1u l=3.24u
xr3_81 r3_80 r3_81 VSS rppd w=1u l=3.24u
xr3_82 r3_81 r3_82 VSS rppd w=1u l=3.24u
xr3_83 r3_82 r3_83 VSS rppd w=1u l=3.24u
xr3_84 r3_83 r3_84 VSS rppd w=1u l=3.24u
xr3_85 r3_84 r3_85 VSS rppd w=1u l=3.24u
xr3_86 r3_85 r3_86 VSS rppd w=1u l=3.24u
xr3_87 r3_86 r3_87 VSS rppd w=1u l=3.24u
xr3_88 r3_87 r3_88 VSS rppd w=1u l=3.24u
xr3_89 r3_88 r3_89 VSS rppd w=1u l=3.24u
xr3_90 r3_89 r3_90 VSS rppd w=1u l=3.24u
xr3_91 r3_90 r3_91 VSS rppd w=1u l=3.24u
xr3_92 r3_91 r3_92 VSS rppd w=1u l=3.24u
xr3_93 r3_92 r3_93 VSS rppd w=1u l=3.24u
xr3_94 r3_93 r3_94 VSS rppd w=1u l=3.24u
xr3_95 r3_94 r3_95 VSS rppd w=1u l=3.24u
xr3_96 r3_95 r3_96 VSS rppd w=1u l=3.24u
xr3_97 r3_96 r3_97 VSS rppd w=1u l=3.24u
xr3_98 r3_97 r3_98 VSS rppd w=1u l=3.24u
xr3_99 r3_98 VSS VSS rppd w=1u l=3.24u
* R_3, 91 segments, about 82 kohm; with R_2 it centres a between fast_cold and the hot skews
xr4_1 threshold_node r4_1 VSS rppd w=1u l=3.24u
xr4_2 r4_1 r4_2 VSS rppd w=1u l=3.24u
xr4_3 r4_2 r4_3 VSS rppd w=1u l=3.24u
xr4_4 r4_3 r4_4 VSS rppd w=1u l=3.24u
xr4_5 r4_4 r4_5 VSS rppd w=1u l=3.24u
xr4_6 r4_5 r4_6 VSS rppd w=1u l=3.24u
xr4_7 r4_6 r4_7 VSS rppd w=1u l=3.24u
xr4_8 r4_7 r4_8 VSS rppd w=1u l=3.24u
xr4_9 r4_8 r4_9 VSS rppd w=1u l=3.24u
xr4_10 r4_9 r4_10 VSS rppd w=1u l=3.24u
xr4_11 r4_10 r4_11 VSS rppd w=1u l=3.24u
xr4_12 r4_11 r4_12 VSS rppd w=1u l=3.24u
xr4_13 r4_12 r4_13 VSS rppd w=1u l=3.24u
xr4_14 r4_13 r4_14 VSS rppd w=1u l=3.24u
xr4_15 r4_14 r4_15 VSS rppd w=1u l=3.24u
xr4_16 r4_15 r4_16 VSS rppd w=1u l=3.24u
xr4_17 r4_16 r4_17 VSS rppd w=1u l=3.24u
xr4_18 r4_17 r4_18 VSS rppd w=1u l=3.24u
xr4_19 r4_18 r4_19 VSS rppd w=1u l=3.24u
xr4_20 r4_19 r4_20 VSS rppd w=1u l=3.24u
xr4_21 r4_20 r4_21 VSS rppd w=1u l=3.24u
xr4_22 r4_21 r4_22 VSS rppd w=1u l=3.24u
xr4_23 r4_22 r4_23 VSS rppd w=1u l=3.24u
xr4_24 r4_23 r4_24 VSS rppd w=1u l=3.24u
xr4_25 r4_24 r4_25 VSS rppd w=1u l=3.24u
xr4_26 r4_25 r4_26 VSS rppd w=1u l=3.24u
xr4_27 r4_26 r4_27 VSS rppd w=1u l=3.24u
xr4_28 r4_27 r4_28 VSS rppd w=1u l=3.24u
xr4_29 r4_28 r4_29 VSS rppd w=1u l=3.24u
xr4_30 r4_29 r4_30 VSS rppd w=1u l=3.24u
xr4_31 r4_30 r4_31 VSS rppd w=1u l=3.24u
xr4_32 r4_31 r4_32 VSS rppd w=1u l=3.24u
xr4_33 r4_32 r4_33 VSS rppd w=1u l=3.24u
xr4_34 r4_33 r4_34 VSS rppd w=1u l=3.24u
xr4_35 r4_34 r4_35 VSS rppd w=1u l=3.24u
xr4_36 r4_35 r4_36 VSS rppd w=1u l=3.24u
xr4_37 r4_36 r4_37 VSS rppd w=1u l=3.24u
xr4_38 r4_37 r4_38 VSS rppd w=1u l=3.24u
xr4_39 r4_38 r4_39 VSS rppd w=1u l=3.24u
xr4_40 r4_39 r4_40 VSS rppd w=1u l=3.24u
xr4_41 r4_40 r4_41 VSS rppd w=1u l=3.24u
xr4_42 r4_41 r4_42 VSS rppd w=1u l=3.24u
xr4_43 r4_42 r4_43 VSS rppd w=1u l=3.24u
xr4_44 r4_43 r4_44 VSS rppd w=1u l=3.24u
xr4_45 r4_44 r4_45 VSS rppd w=1u l=3.24u
xr4_46 r4_45 r4_46 VSS rppd w=1u l=3.24u
xr4_47 r4_46 r4_47 VSS rppd w=1u l=3.24u
xr4_48 r4_47 r4_48 VSS rppd w=1u l=3.24u
xr4_49 r4_48 r4_49 VSS rppd w=1u l=3.24u
xr4_50 r4_49 r4_50 VSS rppd w=1u l=3.24u
xr4_51 r4_50 r4_51 VSS rppd w=1u l=3.24u
xr4_52 r4_51 r4_52 VSS rppd w=1u l=3.24u
xr4_53 r4_52 r4_53 VSS rppd w=1u l=3.24u
xr4_54 r4_53 r4_54 VSS rppd w=1u l=3.24u
xr4_55 r4_54 r4_55 VSS rppd w=1u l=3.24u
xr4_56 r4_55 r4_56 VSS rppd w=1u l=3.24u
xr4_57 r4_56 r4_57 VSS rppd w=1u l=3.24u
xr4_58 r4_57 r4_58 VSS rppd w=1u l=3.24u
xr4_59 r4_58 r4_59 VSS rppd w=1u l=3.24u
xr4_60 r4_59 r4_60 VSS rppd w=1u l=3.24u
xr4_61 r4_60 r4_61 VSS rppd w=1u l=3.24u
xr4_62 r4_61 r4_62 VSS rppd w=1u l=3.24u
xr4_63 r4_62 r4_63 VSS rppd w=1u l=3.24u
xr4_64 r4_63 r4_64 VSS rppd w=1u l=3.24u
xr4_65 r4_64 r4_65 VSS rppd w=1u l=3.24u
xr4_66 r4_65 r4_66 VSS rppd w=1u l=3.24u
xr4_67 r4_66 r4_67 VSS rppd w=1u l=3.24u
xr4_68 r4_67 r4_68 VSS rppd w=1u l=3.24u
xr4_69 r4_68 r4_69 VSS rppd w=1u l=3.24u
xr4_70 r4_69 r4_70 VSS rppd w=1u l=3.24u
xr4_71 r4_70 r4_71 VSS rppd w=1u l=3.24u
xr4_72 r4_71 r4_72 VSS rppd w=1u l=3.24u
xr4_73 r4_72 r4_73 VSS rppd w=1u l=3.24u
xr4_74 r4_73 r4_74 VSS rppd w=1u l=3.24u
xr4_75 r4_74 r4_75 VSS rppd w=1u l=3.24u
xr4_76 r4_75 r4_76 VSS rppd w=1u l=3.24u
xr4_77 r4_76 r4_77 VSS rppd w=1u l=3.24u
xr4_78 r4_77 r4_78 VSS rppd w=1u l=3.24u
xr4_79 r4_78 r4_79 VSS rppd w=1u l=3.24u
xr4_80 r4_79 r4_80 VSS rppd w=1u l=3.24u
xr4_81 r4_80 r4_81 VSS rppd w=1u l=3.24u
xr4_82 r4_81 r4_82 VSS rppd w=1u l=3.24u
xr4_83 r4_82 r4_83 VSS rppd w=1u l=3.24u
xr4_84 r4_83 r4_84 VSS rppd w=1u l=3.24u
xr4_85 r4_84 r4_85 VSS rppd w=1u l=3.24u
xr4_86 r4_85 r4_86 VSS rppd w=1u l=3.24u
xr4_87 r4_86 r4_87 VSS rppd w=1u l=3.24u
xr4_88 r4_87 r4_88 VSS rppd w=1u l=3.24u
xr4_89 r4_88 r4_89 VSS rppd w=1u l=3.24u
xr4_90 r4_89 r4_90 VSS rppd w=1u l=3.24u
xr4_91 r4_90 VSS VSS rppd w=1u l=3.24u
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
* R_3, about 3 uA at tt, a quarter of it sunk at each node, is a chain of the ratio array.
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
xm3 X GATE VDD VDD sg13_lv_pmos w=64u l=4u ng=8
xm4 X GATE VDD VDD sg13_lv_pmos w=64u l=4u ng=8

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
* At 40u long its current charged the drawn kick net's 36 fF of wiring so slowly that the wake-up took 1917 ns at
* slow_cold (1407 ns at 20u); the started state's I_X and a did not move.
xm17 kick DOWN VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 $ weak, well under the pair's 3 uA tail when started
xm18 VDD kick single_node VSS sg13_lv_nmos w=0.5u l=2u ng=1 $ injector, its gate 0.14 to 0.36 V under its source when started

* POWER-DOWN SWITCHES
* The tails hang on BIAS, which the replica pulls to VSS. The core leaves power-down in its zero state with the supply
* present, so on release the weak pull-up and the injector must start it; the wake bench checks that.
xm27 GATE ACTIVE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ mirror gate; the core, output and threshold mirrors off
xm28 kick DOWN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ injector held off

.ends celtam_reference
