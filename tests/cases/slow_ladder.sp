* slow passive ladder, about half a minute in ngspice
vp n0 0 pwl(0 0 10p 0 30p 0.7)
r1 n0 n1 100
c1 n1 0 1f
r2 n1 n2 100
c2 n2 0 1f
r3 n2 n3 100
c3 n3 0 1f
r4 n3 n4 100
c4 n4 0 1f
r5 n4 n5 100
c5 n5 0 1f
r6 n5 n6 100
c6 n6 0 1f
r7 n6 n7 100
c7 n7 0 1f
r8 n7 n8 100
c8 n8 0 1f
r9 n8 n9 100
c9 n9 0 1f
r10 n9 n10 100
c10 n10 0 1f
r11 n10 n11 100
c11 n11 0 1f
r12 n11 n12 100
c12 n12 0 1f
r13 n12 n13 100
c13 n13 0 1f
r14 n13 n14 100
c14 n14 0 1f
r15 n14 n15 100
c15 n15 0 1f
r16 n15 n16 100
c16 n16 0 1f
r17 n16 n17 100
c17 n17 0 1f
r18 n17 n18 100
c18 n18 0 1f
r19 n18 n19 100
c19 n19 0 1f
r20 n19 n20 100
c20 n20 0 1f
r21 n20 n21 100
c21 n21 0 1f
r22 n21 n22 100
c22 n22 0 1f
r23 n22 n23 100
c23 n23 0 1f
r24 n23 n24 100
c24 n24 0 1f
r25 n24 n25 100
c25 n25 0 1f
r26 n25 n26 100
c26 n26 0 1f
r27 n26 n27 100
c27 n27 0 1f
r28 n27 n28 100
c28 n28 0 1f
r29 n28 n29 100
c29 n29 0 1f
r30 n29 n30 100
c30 n30 0 1f
r31 n30 n31 100
c31 n31 0 1f
r32 n31 n32 100
c32 n32 0 1f
r33 n32 n33 100
c33 n33 0 1f
r34 n33 n34 100
c34 n34 0 1f
r35 n34 n35 100
c35 n35 0 1f
r36 n35 n36 100
c36 n36 0 1f
r37 n36 n37 100
c37 n37 0 1f
r38 n37 n38 100
c38 n38 0 1f
r39 n38 n39 100
c39 n39 0 1f
r40 n39 n40 100
c40 n40 0 1f
r41 n40 n41 100
c41 n41 0 1f
r42 n41 n42 100
c42 n42 0 1f
r43 n42 n43 100
c43 n43 0 1f
r44 n43 n44 100
c44 n44 0 1f
r45 n44 n45 100
c45 n45 0 1f
r46 n45 n46 100
c46 n46 0 1f
r47 n46 n47 100
c47 n47 0 1f
r48 n47 n48 100
c48 n48 0 1f
r49 n48 n49 100
c49 n49 0 1f
r50 n49 n50 100
c50 n50 0 1f
r51 n50 n51 100
c51 n51 0 1f
r52 n51 n52 100
c52 n52 0 1f
r53 n52 n53 100
c53 n53 0 1f
r54 n53 n54 100
c54 n54 0 1f
r55 n54 n55 100
c55 n55 0 1f
r56 n55 n56 100
c56 n56 0 1f
r57 n56 n57 100
c57 n57 0 1f
r58 n57 n58 100
c58 n58 0 1f
r59 n58 n59 100
c59 n59 0 1f
r60 n59 n60 100
c60 n60 0 1f
r61 n60 n61 100
c61 n61 0 1f
r62 n61 n62 100
c62 n62 0 1f
r63 n62 n63 100
c63 n63 0 1f
r64 n63 n64 100
c64 n64 0 1f
r65 n64 n65 100
c65 n65 0 1f
r66 n65 n66 100
c66 n66 0 1f
r67 n66 n67 100
c67 n67 0 1f
r68 n67 n68 100
c68 n68 0 1f
r69 n68 n69 100
c69 n69 0 1f
r70 n69 n70 100
c70 n70 0 1f
r71 n70 n71 100
c71 n71 0 1f
r72 n71 n72 100
c72 n72 0 1f
r73 n72 n73 100
c73 n73 0 1f
r74 n73 n74 100
c74 n74 0 1f
r75 n74 n75 100
c75 n75 0 1f
r76 n75 n76 100
c76 n76 0 1f
r77 n76 n77 100
c77 n77 0 1f
r78 n77 n78 100
c78 n78 0 1f
r79 n78 n79 100
c79 n79 0 1f
r80 n79 n80 100
c80 n80 0 1f
r81 n80 n81 100
c81 n81 0 1f
r82 n81 n82 100
c82 n82 0 1f
r83 n82 n83 100
c83 n83 0 1f
r84 n83 n84 100
c84 n84 0 1f
r85 n84 n85 100
c85 n85 0 1f
r86 n85 n86 100
c86 n86 0 1f
r87 n86 n87 100
c87 n87 0 1f
r88 n87 n88 100
c88 n88 0 1f
r89 n88 n89 100
c89 n89 0 1f
r90 n89 n90 100
c90 n90 0 1f
r91 n90 n91 100
c91 n91 0 1f
r92 n91 n92 100
c92 n92 0 1f
r93 n92 n93 100
c93 n93 0 1f
r94 n93 n94 100
c94 n94 0 1f
r95 n94 n95 100
c95 n95 0 1f
r96 n95 n96 100
c96 n96 0 1f
r97 n96 n97 100
c97 n97 0 1f
r98 n97 n98 100
c98 n98 0 1f
r99 n98 n99 100
c99 n99 0 1f
r100 n99 n100 100
c100 n100 0 1f
r101 n100 n101 100
c101 n101 0 1f
r102 n101 n102 100
c102 n102 0 1f
r103 n102 n103 100
c103 n103 0 1f
r104 n103 n104 100
c104 n104 0 1f
r105 n104 n105 100
c105 n105 0 1f
r106 n105 n106 100
c106 n106 0 1f
r107 n106 n107 100
c107 n107 0 1f
r108 n107 n108 100
c108 n108 0 1f
r109 n108 n109 100
c109 n109 0 1f
r110 n109 n110 100
c110 n110 0 1f
r111 n110 n111 100
c111 n111 0 1f
r112 n111 n112 100
c112 n112 0 1f
r113 n112 n113 100
c113 n113 0 1f
r114 n113 n114 100
c114 n114 0 1f
r115 n114 n115 100
c115 n115 0 1f
r116 n115 n116 100
c116 n116 0 1f
r117 n116 n117 100
c117 n117 0 1f
r118 n117 n118 100
c118 n118 0 1f
r119 n118 n119 100
c119 n119 0 1f
r120 n119 n120 100
c120 n120 0 1f
r121 n120 n121 100
c121 n121 0 1f
r122 n121 n122 100
c122 n122 0 1f
r123 n122 n123 100
c123 n123 0 1f
r124 n123 n124 100
c124 n124 0 1f
r125 n124 n125 100
c125 n125 0 1f
r126 n125 n126 100
c126 n126 0 1f
r127 n126 n127 100
c127 n127 0 1f
r128 n127 n128 100
c128 n128 0 1f
r129 n128 n129 100
c129 n129 0 1f
r130 n129 n130 100
c130 n130 0 1f
r131 n130 n131 100
c131 n131 0 1f
r132 n131 n132 100
c132 n132 0 1f
r133 n132 n133 100
c133 n133 0 1f
r134 n133 n134 100
c134 n134 0 1f
r135 n134 n135 100
c135 n135 0 1f
r136 n135 n136 100
c136 n136 0 1f
r137 n136 n137 100
c137 n137 0 1f
r138 n137 n138 100
c138 n138 0 1f
r139 n138 n139 100
c139 n139 0 1f
r140 n139 n140 100
c140 n140 0 1f
r141 n140 n141 100
c141 n141 0 1f
r142 n141 n142 100
c142 n142 0 1f
r143 n142 n143 100
c143 n143 0 1f
r144 n143 n144 100
c144 n144 0 1f
r145 n144 n145 100
c145 n145 0 1f
r146 n145 n146 100
c146 n146 0 1f
r147 n146 n147 100
c147 n147 0 1f
r148 n147 n148 100
c148 n148 0 1f
r149 n148 n149 100
c149 n149 0 1f
r150 n149 n150 100
c150 n150 0 1f
r151 n150 n151 100
c151 n151 0 1f
r152 n151 n152 100
c152 n152 0 1f
r153 n152 n153 100
c153 n153 0 1f
r154 n153 n154 100
c154 n154 0 1f
r155 n154 n155 100
c155 n155 0 1f
r156 n155 n156 100
c156 n156 0 1f
r157 n156 n157 100
c157 n157 0 1f
r158 n157 n158 100
c158 n158 0 1f
r159 n158 n159 100
c159 n159 0 1f
r160 n159 n160 100
c160 n160 0 1f
r161 n160 n161 100
c161 n161 0 1f
r162 n161 n162 100
c162 n162 0 1f
r163 n162 n163 100
c163 n163 0 1f
r164 n163 n164 100
c164 n164 0 1f
r165 n164 n165 100
c165 n165 0 1f
r166 n165 n166 100
c166 n166 0 1f
r167 n166 n167 100
c167 n167 0 1f
r168 n167 n168 100
c168 n168 0 1f
r169 n168 n169 100
c169 n169 0 1f
r170 n169 n170 100
c170 n170 0 1f
r171 n170 n171 100
c171 n171 0 1f
r172 n171 n172 100
c172 n172 0 1f
r173 n172 n173 100
c173 n173 0 1f
r174 n173 n174 100
c174 n174 0 1f
r175 n174 n175 100
c175 n175 0 1f
r176 n175 n176 100
c176 n176 0 1f
r177 n176 n177 100
c177 n177 0 1f
r178 n177 n178 100
c178 n178 0 1f
r179 n178 n179 100
c179 n179 0 1f
r180 n179 n180 100
c180 n180 0 1f
r181 n180 n181 100
c181 n181 0 1f
r182 n181 n182 100
c182 n182 0 1f
r183 n182 n183 100
c183 n183 0 1f
r184 n183 n184 100
c184 n184 0 1f
r185 n184 n185 100
c185 n185 0 1f
r186 n185 n186 100
c186 n186 0 1f
r187 n186 n187 100
c187 n187 0 1f
r188 n187 n188 100
c188 n188 0 1f
r189 n188 n189 100
c189 n189 0 1f
r190 n189 n190 100
c190 n190 0 1f
r191 n190 n191 100
c191 n191 0 1f
r192 n191 n192 100
c192 n192 0 1f
r193 n192 n193 100
c193 n193 0 1f
r194 n193 n194 100
c194 n194 0 1f
r195 n194 n195 100
c195 n195 0 1f
r196 n195 n196 100
c196 n196 0 1f
r197 n196 n197 100
c197 n197 0 1f
r198 n197 n198 100
c198 n198 0 1f
r199 n198 n199 100
c199 n199 0 1f
r200 n199 n200 100
c200 n200 0 1f
.save i(vp)
.control
echo "@begin 1"
tran 0.01p 10n 0 0.01p
echo "@point 1 $curplot"
let tlast = time[length(time)-1]
echo "@tlast $&tlast"
meas tran q integ i(vp) from=10p to=10n
echo "@meas q $&q"
destroy $curplot
echo "@end"
.endc
.end
