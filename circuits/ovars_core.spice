.subckt ovars_core row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15 col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 vrefp vrefn out vddl vdda vss

* LEVEL SHIFTERS
XLSR0 row0 rsel0 rsel_b0 vddl vcore vss ovars_level_shifter
XLSR1 row1 rsel1 rsel_b1 vddl vcore vss ovars_level_shifter
XLSR2 row2 rsel2 rsel_b2 vddl vcore vss ovars_level_shifter
XLSR3 row3 rsel3 rsel_b3 vddl vcore vss ovars_level_shifter
XLSR4 row4 rsel4 rsel_b4 vddl vcore vss ovars_level_shifter
XLSR5 row5 rsel5 rsel_b5 vddl vcore vss ovars_level_shifter
XLSR6 row6 rsel6 rsel_b6 vddl vcore vss ovars_level_shifter
XLSR7 row7 rsel7 rsel_b7 vddl vcore vss ovars_level_shifter
XLSR8 row8 rsel8 rsel_b8 vddl vcore vss ovars_level_shifter
XLSR9 row9 rsel9 rsel_b9 vddl vcore vss ovars_level_shifter
XLSR10 row10 rsel10 rsel_b10 vddl vcore vss ovars_level_shifter
XLSR11 row11 rsel11 rsel_b11 vddl vcore vss ovars_level_shifter
XLSR12 row12 rsel12 rsel_b12 vddl vcore vss ovars_level_shifter
XLSR13 row13 rsel13 rsel_b13 vddl vcore vss ovars_level_shifter
XLSR14 row14 rsel14 rsel_b14 vddl vcore vss ovars_level_shifter
XLSR15 row15 rsel15 rsel_b15 vddl vcore vss ovars_level_shifter
XLSC0 col0 csel0 csel_b0 vddl vcore vss ovars_level_shifter
XLSC1 col1 csel1 csel_b1 vddl vcore vss ovars_level_shifter
XLSC2 col2 csel2 csel_b2 vddl vcore vss ovars_level_shifter
XLSC3 col3 csel3 csel_b3 vddl vcore vss ovars_level_shifter
XLSC4 col4 csel4 csel_b4 vddl vcore vss ovars_level_shifter
XLSC5 col5 csel5 csel_b5 vddl vcore vss ovars_level_shifter
XLSC6 col6 csel6 csel_b6 vddl vcore vss ovars_level_shifter
XLSC7 col7 csel7 csel_b7 vddl vcore vss ovars_level_shifter
XLSC8 col8 csel8 csel_b8 vddl vcore vss ovars_level_shifter
XLSC9 col9 csel9 csel_b9 vddl vcore vss ovars_level_shifter
XLSC10 col10 csel10 csel_b10 vddl vcore vss ovars_level_shifter
XLSC11 col11 csel11 csel_b11 vddl vcore vss ovars_level_shifter
XLSC12 col12 csel12 csel_b12 vddl vcore vss ovars_level_shifter
XLSC13 col13 csel13 csel_b13 vddl vcore vss ovars_level_shifter
XLSC14 col14 csel14 csel_b14 vddl vcore vss ovars_level_shifter
XLSC15 col15 csel15 csel_b15 vddl vcore vss ovars_level_shifter

* MATRIX AND SELECTORS
XMATRIX vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127 t128 t129 t130 t131 t132 t133 t134 t135 t136 t137 t138 t139 t140 t141 t142 t143 t144 t145 t146 t147 t148 t149 t150 t151 t152 t153 t154 t155 t156 t157 t158 t159 t160 t161 t162 t163 t164 t165 t166 t167 t168 t169 t170 t171 t172 t173 t174 t175 t176 t177 t178 t179 t180 t181 t182 t183 t184 t185 t186 t187 t188 t189 t190 t191 t192 t193 t194 t195 t196 t197 t198 t199 t200 t201 t202 t203 t204 t205 t206 t207 t208 t209 t210 t211 t212 t213 t214 t215 t216 t217 t218 t219 t220 t221 t222 t223 t224 t225 t226 t227 t228 t229 t230 t231 t232 t233 t234 t235 t236 t237 t238 t239 t240 t241 t242 t243 t244 t245 t246 t247 t248 t249 t250 t251 t252 t253 t254 t255 vss ovars_matrix
XROWS vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127 t128 t129 t130 t131 t132 t133 t134 t135 t136 t137 t138 t139 t140 t141 t142 t143 t144 t145 t146 t147 t148 t149 t150 t151 t152 t153 t154 t155 t156 t157 t158 t159 t160 t161 t162 t163 t164 t165 t166 t167 t168 t169 t170 t171 t172 t173 t174 t175 t176 t177 t178 t179 t180 t181 t182 t183 t184 t185 t186 t187 t188 t189 t190 t191 t192 t193 t194 t195 t196 t197 t198 t199 t200 t201 t202 t203 t204 t205 t206 t207 t208 t209 t210 t211 t212 t213 t214 t215 t216 t217 t218 t219 t220 t221 t222 t223 t224 t225 t226 t227 t228 t229 t230 t231 t232 t233 t234 t235 t236 t237 t238 t239 t240 t241 t242 t243 t244 t245 t246 t247 t248 t249 t250 t251 t252 t253 t254 t255 bus0 bus1 bus2 bus3 bus4 bus5 bus6 bus7 bus8 bus9 bus10 bus11 bus12 bus13 bus14 bus15 rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 rsel_b0 rsel_b1 rsel_b2 rsel_b3 rsel_b4 rsel_b5 rsel_b6 rsel_b7 rsel_b8 rsel_b9 rsel_b10 rsel_b11 rsel_b12 rsel_b13 rsel_b14 rsel_b15 vcore vss ovars_row_select
XCOLS bus0 bus1 bus2 bus3 bus4 bus5 bus6 bus7 bus8 bus9 bus10 bus11 bus12 bus13 bus14 bus15 vtap csel0 csel1 csel2 csel3 csel4 csel5 csel6 csel7 csel8 csel9 csel10 csel11 csel12 csel13 csel14 csel15 csel_b0 csel_b1 csel_b2 csel_b3 csel_b4 csel_b5 csel_b6 csel_b7 csel_b8 csel_b9 csel_b10 csel_b11 csel_b12 csel_b13 csel_b14 csel_b15 vcore vss ovars_col_select

* BUFFER AND BIAS
* The unity-gain connection is made here, so the loop bench can break it at the buffer.
XBUF vtap out out vbp vcore vss ovars_buffer
XBIAS vbp vcore vss ovars_bias

* CORE RAIL
* Every block above runs from vcore, so no hv device behind the regulator sees vdda.
XREG vcore vrefp vcore vdda vss ovars_regulator $ wake held high until the power-down mode drives it

* WIRE LOAD ESTIMATES
* Kept out of the leaf cells, so that LVS of a drawn block sees none of them. The matrix is
* drawn, and its own wiring on vrefp, vrefn and the taps comes from its extracted netlist.
CWBUS0 bus0 vss 40f
CWBUS1 bus1 vss 40f
CWBUS2 bus2 vss 40f
CWBUS3 bus3 vss 40f
CWBUS4 bus4 vss 40f
CWBUS5 bus5 vss 40f
CWBUS6 bus6 vss 40f
CWBUS7 bus7 vss 40f
CWBUS8 bus8 vss 40f
CWBUS9 bus9 vss 40f
CWBUS10 bus10 vss 40f
CWBUS11 bus11 vss 40f
CWBUS12 bus12 vss 40f
CWBUS13 bus13 vss 40f
CWBUS14 bus14 vss 40f
CWBUS15 bus15 vss 40f
CWVTAP vtap vss 60f
CWRSEL0 rsel0 vss 30f
CWRSEL1 rsel1 vss 30f
CWRSEL2 rsel2 vss 30f
CWRSEL3 rsel3 vss 30f
CWRSEL4 rsel4 vss 30f
CWRSEL5 rsel5 vss 30f
CWRSEL6 rsel6 vss 30f
CWRSEL7 rsel7 vss 30f
CWRSEL8 rsel8 vss 30f
CWRSEL9 rsel9 vss 30f
CWRSEL10 rsel10 vss 30f
CWRSEL11 rsel11 vss 30f
CWRSEL12 rsel12 vss 30f
CWRSEL13 rsel13 vss 30f
CWRSEL14 rsel14 vss 30f
CWRSEL15 rsel15 vss 30f
CWRSELB0 rsel_b0 vss 30f
CWRSELB1 rsel_b1 vss 30f
CWRSELB2 rsel_b2 vss 30f
CWRSELB3 rsel_b3 vss 30f
CWRSELB4 rsel_b4 vss 30f
CWRSELB5 rsel_b5 vss 30f
CWRSELB6 rsel_b6 vss 30f
CWRSELB7 rsel_b7 vss 30f
CWRSELB8 rsel_b8 vss 30f
CWRSELB9 rsel_b9 vss 30f
CWRSELB10 rsel_b10 vss 30f
CWRSELB11 rsel_b11 vss 30f
CWRSELB12 rsel_b12 vss 30f
CWRSELB13 rsel_b13 vss 30f
CWRSELB14 rsel_b14 vss 30f
CWRSELB15 rsel_b15 vss 30f
CWCSEL0 csel0 vss 30f
CWCSEL1 csel1 vss 30f
CWCSEL2 csel2 vss 30f
CWCSEL3 csel3 vss 30f
CWCSEL4 csel4 vss 30f
CWCSEL5 csel5 vss 30f
CWCSEL6 csel6 vss 30f
CWCSEL7 csel7 vss 30f
CWCSEL8 csel8 vss 30f
CWCSEL9 csel9 vss 30f
CWCSEL10 csel10 vss 30f
CWCSEL11 csel11 vss 30f
CWCSEL12 csel12 vss 30f
CWCSEL13 csel13 vss 30f
CWCSEL14 csel14 vss 30f
CWCSEL15 csel15 vss 30f
CWCSELB0 csel_b0 vss 30f
CWCSELB1 csel_b1 vss 30f
CWCSELB2 csel_b2 vss 30f
CWCSELB3 csel_b3 vss 30f
CWCSELB4 csel_b4 vss 30f
CWCSELB5 csel_b5 vss 30f
CWCSELB6 csel_b6 vss 30f
CWCSELB7 csel_b7 vss 30f
CWCSELB8 csel_b8 vss 30f
CWCSELB9 csel_b9 vss 30f
CWCSELB10 csel_b10 vss 30f
CWCSELB11 csel_b11 vss 30f
CWCSELB12 csel_b12 vss 30f
CWCSELB13 csel_b13 vss 30f
CWCSELB14 csel_b14 vss 30f
CWCSELB15 csel_b15 vss 30f
.ends ovars_core
