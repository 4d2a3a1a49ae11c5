koumix array mismatch: gate voltage of thirty 30-unit diodes written with m alone and with m and mult
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=7

* the transconductor pair unit at its own current, 48 uA a unit
ia0 0 ga0 1.44m
xa0 ga0 ga0 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ib0 0 gb0 1.44m
xb0 gb0 gb0 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 mult=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ia1 0 ga1 1.44m
xa1 ga1 ga1 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ib1 0 gb1 1.44m
xb1 gb1 gb1 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 mult=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ia2 0 ga2 1.44m
xa2 ga2 ga2 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ib2 0 gb2 1.44m
xb2 gb2 gb2 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 mult=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ia3 0 ga3 1.44m
xa3 ga3 ga3 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ib3 0 gb3 1.44m
xb3 gb3 gb3 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 mult=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ia4 0 ga4 1.44m
xa4 ga4 ga4 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ib4 0 gb4 1.44m
xb4 gb4 gb4 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 mult=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ia5 0 ga5 1.44m
xa5 ga5 ga5 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ib5 0 gb5 1.44m
xb5 gb5 gb5 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 mult=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ia6 0 ga6 1.44m
xa6 ga6 ga6 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ib6 0 gb6 1.44m
xb6 gb6 gb6 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 mult=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ia7 0 ga7 1.44m
xa7 ga7 ga7 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ib7 0 gb7 1.44m
xb7 gb7 gb7 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 mult=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ia8 0 ga8 1.44m
xa8 ga8 ga8 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ib8 0 gb8 1.44m
xb8 gb8 gb8 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 mult=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ia9 0 ga9 1.44m
xa9 ga9 ga9 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ib9 0 gb9 1.44m
xb9 gb9 gb9 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 mult=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ia10 0 ga10 1.44m
xa10 ga10 ga10 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ib10 0 gb10 1.44m
xb10 gb10 gb10 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 mult=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ia11 0 ga11 1.44m
xa11 ga11 ga11 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ib11 0 gb11 1.44m
xb11 gb11 gb11 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 mult=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ia12 0 ga12 1.44m
xa12 ga12 ga12 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ib12 0 gb12 1.44m
xb12 gb12 gb12 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 mult=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ia13 0 ga13 1.44m
xa13 ga13 ga13 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ib13 0 gb13 1.44m
xb13 gb13 gb13 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 mult=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ia14 0 ga14 1.44m
xa14 ga14 ga14 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ib14 0 gb14 1.44m
xb14 gb14 gb14 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 mult=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ia15 0 ga15 1.44m
xa15 ga15 ga15 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ib15 0 gb15 1.44m
xb15 gb15 gb15 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 mult=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ia16 0 ga16 1.44m
xa16 ga16 ga16 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ib16 0 gb16 1.44m
xb16 gb16 gb16 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 mult=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ia17 0 ga17 1.44m
xa17 ga17 ga17 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ib17 0 gb17 1.44m
xb17 gb17 gb17 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 mult=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ia18 0 ga18 1.44m
xa18 ga18 ga18 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ib18 0 gb18 1.44m
xb18 gb18 gb18 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 mult=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ia19 0 ga19 1.44m
xa19 ga19 ga19 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ib19 0 gb19 1.44m
xb19 gb19 gb19 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 mult=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ia20 0 ga20 1.44m
xa20 ga20 ga20 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ib20 0 gb20 1.44m
xb20 gb20 gb20 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 mult=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ia21 0 ga21 1.44m
xa21 ga21 ga21 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ib21 0 gb21 1.44m
xb21 gb21 gb21 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 mult=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ia22 0 ga22 1.44m
xa22 ga22 ga22 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ib22 0 gb22 1.44m
xb22 gb22 gb22 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 mult=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ia23 0 ga23 1.44m
xa23 ga23 ga23 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ib23 0 gb23 1.44m
xb23 gb23 gb23 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 mult=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ia24 0 ga24 1.44m
xa24 ga24 ga24 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ib24 0 gb24 1.44m
xb24 gb24 gb24 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 mult=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ia25 0 ga25 1.44m
xa25 ga25 ga25 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ib25 0 gb25 1.44m
xb25 gb25 gb25 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 mult=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ia26 0 ga26 1.44m
xa26 ga26 ga26 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ib26 0 gb26 1.44m
xb26 gb26 gb26 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 mult=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ia27 0 ga27 1.44m
xa27 ga27 ga27 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ib27 0 gb27 1.44m
xb27 gb27 gb27 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 mult=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ia28 0 ga28 1.44m
xa28 ga28 ga28 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ib28 0 gb28 1.44m
xb28 gb28 gb28 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 mult=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ia29 0 ga29 1.44m
xa29 ga29 ga29 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
ib29 0 gb29 1.44m
xb29 gb29 gb29 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 mult=30 ad=1.914 as=1.914 pd=13.78 ps=13.78

.control
op
let a = vector(30)
let b = vector(30)
let a[0] = v(ga0)
let b[0] = v(gb0)
let a[1] = v(ga1)
let b[1] = v(gb1)
let a[2] = v(ga2)
let b[2] = v(gb2)
let a[3] = v(ga3)
let b[3] = v(gb3)
let a[4] = v(ga4)
let b[4] = v(gb4)
let a[5] = v(ga5)
let b[5] = v(gb5)
let a[6] = v(ga6)
let b[6] = v(gb6)
let a[7] = v(ga7)
let b[7] = v(gb7)
let a[8] = v(ga8)
let b[8] = v(gb8)
let a[9] = v(ga9)
let b[9] = v(gb9)
let a[10] = v(ga10)
let b[10] = v(gb10)
let a[11] = v(ga11)
let b[11] = v(gb11)
let a[12] = v(ga12)
let b[12] = v(gb12)
let a[13] = v(ga13)
let b[13] = v(gb13)
let a[14] = v(ga14)
let b[14] = v(gb14)
let a[15] = v(ga15)
let b[15] = v(gb15)
let a[16] = v(ga16)
let b[16] = v(gb16)
let a[17] = v(ga17)
let b[17] = v(gb17)
let a[18] = v(ga18)
let b[18] = v(gb18)
let a[19] = v(ga19)
let b[19] = v(gb19)
let a[20] = v(ga20)
let b[20] = v(gb20)
let a[21] = v(ga21)
let b[21] = v(gb21)
let a[22] = v(ga22)
let b[22] = v(gb22)
let a[23] = v(ga23)
let b[23] = v(gb23)
let a[24] = v(ga24)
let b[24] = v(gb24)
let a[25] = v(ga25)
let b[25] = v(gb25)
let a[26] = v(ga26)
let b[26] = v(gb26)
let a[27] = v(ga27)
let b[27] = v(gb27)
let a[28] = v(ga28)
let b[28] = v(gb28)
let a[29] = v(ga29)
let b[29] = v(gb29)
let spread_m_mv = sqrt(mean((a - mean(a))^2) * 30 / 29) * 1e3
let spread_mult_mv = sqrt(mean((b - mean(b))^2) * 30 / 29) * 1e3
print spread_m_mv spread_mult_mv
.endc
.end
