* DLL charge pump and loop capacitor
.subckt dll_cp up dn start vctl vdd vss

* 25 uA reference from a resistor
Xr vdd nb vss rhigh w=0.5u l=8u                        ; about 22 kohm: 25 uA with a 0.55 V diode
Xnd nb nb vss vss sg13_lv_nmos w=2u l=1u               ; diode, long for matching
Xnp pb nb vss vss sg13_lv_nmos w=2u l=1u               ; copy into the pmos diode
Xpd pb pb vdd vdd sg13_lv_pmos w=10u l=1u              ; pmos diode, wide so the up source stays saturated at slow: up is 1 % under dn there, 6 % over at fast

* current sources, steered between vctl and a dump node that follows it
Xni ns nb vss vss sg13_lv_nmos w=2u l=1u               ; dn sink, same as the diode
Xpi ps pb vdd vdd sg13_lv_pmos w=10u l=1u              ; up source, same as the diode
Xnsw vctl dn ns vss sg13_lv_nmos w=0.5u l=0.13u        ; small: little charge injection
Xnsx dump dnb ns vss sg13_lv_nmos w=0.5u l=0.13u       ; same as Xnsw
Xpsw vctl upb ps vdd sg13_lv_pmos w=1u l=0.13u         ; twice the nmos switch
Xpsx dump upd ps vdd sg13_lv_pmos w=1u l=0.13u         ; same as Xpsw

* dump node follows vctl through a unity-gain amplifier, so a source's drain stays put when it is steered
Xot ot nb vss vss sg13_lv_nmos w=1u l=1u               ; tail, half the diode: 12 uA keeps the pair's sources low at slow
Xoa oa vctl ot vss sg13_lv_nmos w=8u l=1u              ; input pair, wide and long: a few mV of offset, near weak inversion
Xob dump dump ot vss sg13_lv_nmos w=8u l=1u            ; see Xoa, diode: closes the follower
Xom oa oa vdd vdd sg13_lv_pmos w=16u l=1u              ; mirror load, wide: low vsg leaves the pair in saturation at slow
Xon dump oa vdd vdd sg13_lv_pmos w=16u l=1u            ; see Xom
Xcd dump vss cap_cmim w=12u l=12u                      ; 0.2 pF: holds the dump node over a 400 ps pulse and compensates the amplifier

* switch drive: each dump switch opens one slow inverter after its vctl switch closes
Xuip upb up vdd vdd sg13_lv_pmos w=1u l=0.13u          ; as the detector's output inverter, so upb is as sharp as dn
Xuin upb up vss vss sg13_lv_nmos w=0.6u l=0.13u        ; as Xuip
Xudp upd upb vdd vdd sg13_lv_pmos w=1.2u l=0.3u        ; long: make-before-break, pmos as fast as the dn side's nmos
Xudn upd upb vss vss sg13_lv_nmos w=0.3u l=0.3u        ; long, as Xudp
Xdip dnb dn vdd vdd sg13_lv_pmos w=0.5u l=0.3u         ; long, as Xudp
Xdin dnb dn vss vss sg13_lv_nmos w=0.3u l=0.3u         ; long, as Xudp

* start pulls vctl to the shortest delay
Xsip startb start vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; minimum inverter
Xsin startb start vss vss sg13_lv_nmos w=0.3u l=0.13u  ; minimum inverter
Xst vctl startb vdd vdd sg13_lv_pmos w=4u l=0.13u      ; charges 1 pF to vdd within about 2 ns

* loop capacitor
Xc vctl vss cap_cmim w=26u l=26u                       ; 1 pF: about 0.25 correction a cycle at 25 uA

* wire loads
Xw1 nb vss cparasitic c=2f
Xw2 pb vss cparasitic c=2f
Xw3 ns vss cparasitic c=1f
Xw4 ps vss cparasitic c=1f
Xw5 upb vss cparasitic c=1f
Xw6 upd vss cparasitic c=1f
Xw7 dnb vss cparasitic c=1f
Xw9 startb vss cparasitic c=1f
Xw10 dump vss cparasitic c=2f
Xw12 ot vss cparasitic c=1f
Xw13 oa vss cparasitic c=1f
Xw11 vctl vss cparasitic c=5f
.ends
