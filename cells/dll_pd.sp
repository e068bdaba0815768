* DLL phase-frequency detector with start-up pairing
.subckt dll_pd ref fb start up dn vdd vss

* arm: set by the first fb edge after start, so the next ref edge pairs with it
* Every stack node that both its devices leave off while start is high gets a small restoring device
* (Xapk, Xupk, Xdpk, Xbk, Xrk, Xsuk). With leakage alone the operating point was not found at slow_cold.
Xap1 a1 fb vdd vdd sg13_lv_pmos w=0.5u l=0.13u         ; precharge, same as the dn side
Xap2 an start a1 vdd sg13_lv_pmos w=0.5u l=0.13u       ; series with the start block
Xapr an start vss vss sg13_lv_nmos w=0.3u l=0.13u      ; clear: small, no contention
Xapq1 aqb an vdd vdd sg13_lv_pmos w=0.5u l=0.13u       ; output pull-up
Xapq2 aqb fb a2 vss sg13_lv_nmos w=0.4u l=0.13u        ; stacked pull-down, clock
Xapq3 a2 an vss vss sg13_lv_nmos w=0.4u l=0.13u        ; stacked pull-down, data
Xapk a2 an vdd vdd sg13_lv_pmos w=0.3u l=0.13u        ; small: ties the stack node high while an is low
Xaop arm aqb vdd vdd sg13_lv_pmos w=0.5u l=0.13u       ; output inverter: one gate load
Xaon arm aqb vss vss sg13_lv_nmos w=0.3u l=0.13u       ; output inverter

* up flop, clocked by ref
Xup1 u1 ref vdd vdd sg13_lv_pmos w=1u l=0.13u          ; precharge, twice the arm: sets the reset width
Xup2 un rstu u1 vdd sg13_lv_pmos w=1u l=0.13u          ; series reset block
Xupr un rstu vss vss sg13_lv_nmos w=0.6u l=0.13u       ; reset pull-down, fast clear
Xupq1 uqb un vdd vdd sg13_lv_pmos w=1u l=0.13u         ; output pull-up
Xupq2 uqb ref u2 vss sg13_lv_nmos w=0.8u l=0.13u       ; stacked pull-down, clock
Xupq3 u2 un vss vss sg13_lv_nmos w=0.8u l=0.13u        ; stacked pull-down, data
Xupk u2 un vdd vdd sg13_lv_pmos w=0.3u l=0.13u         ; small: ties the stack node high while un is low
Xuop up uqb vdd vdd sg13_lv_pmos w=1u l=0.13u          ; output inverter: pump switch and reset gate
Xuon up uqb vss vss sg13_lv_nmos w=0.6u l=0.13u        ; output inverter

* dn flop, clocked by fb, same sizes as up
Xdp1 d1 fb vdd vdd sg13_lv_pmos w=1u l=0.13u           ; same as up
Xdp2 dnn rstd d1 vdd sg13_lv_pmos w=1u l=0.13u         ; same as up
Xdpr dnn rstd vss vss sg13_lv_nmos w=0.6u l=0.13u      ; same as up
Xdpq1 dqb dnn vdd vdd sg13_lv_pmos w=1u l=0.13u        ; same as up
Xdpq2 dqb fb d2 vss sg13_lv_nmos w=0.8u l=0.13u        ; same as up
Xdpq3 d2 dnn vss vss sg13_lv_nmos w=0.8u l=0.13u       ; same as up
Xdpk d2 dnn vdd vdd sg13_lv_pmos w=0.3u l=0.13u        ; same as up
Xdop dn dqb vdd vdd sg13_lv_pmos w=1u l=0.13u          ; same as up
Xdon dn dqb vss vss sg13_lv_nmos w=0.6u l=0.13u        ; same as up

* dummy gates on ref, as the arm's Xap1 and Xapq2 on fb, so both inputs carry the same load
Xrdp rdm ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u       ; as Xap1
Xrdn rdm ref vss vss sg13_lv_nmos w=0.4u l=0.13u       ; as Xapq2

* both set: nor of the inverted outputs
Xbp1 b1 uqb vdd vdd sg13_lv_pmos w=1u l=0.13u          ; series pull-up, twice width
Xbp2 both dqb b1 vdd sg13_lv_pmos w=1u l=0.13u         ; series pull-up
Xbk b1 uqb vss vss sg13_lv_nmos w=0.15u l=0.13u        ; minimum: ties the stack node low while uqb is high
Xbn1 both uqb vss vss sg13_lv_nmos w=0.3u l=0.13u      ; minimum
Xbn2 both dqb vss vss sg13_lv_nmos w=0.3u l=0.13u      ; minimum

* rstb = nor(both, start)
Xrp1 r1 start vdd vdd sg13_lv_pmos w=1u l=0.13u        ; series pull-up, twice width
Xrp2 rstb both r1 vdd sg13_lv_pmos w=1u l=0.13u        ; series pull-up
Xrk r1 start vss vss sg13_lv_nmos w=0.15u l=0.13u      ; minimum: ties the stack node low while start is high
Xrn1 rstb both vss vss sg13_lv_nmos w=0.4u l=0.13u     ; drives two gates
Xrn2 rstb start vss vss sg13_lv_nmos w=0.4u l=0.13u    ; start path

* up reset also while not armed: nand(rstb, arm)
Xsup rstu rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u     ; matches the dn inverter rise
Xsua rstu arm vdd vdd sg13_lv_pmos w=0.6u l=0.13u      ; arm path
Xsun1 rstu rstb s1 vss sg13_lv_nmos w=0.8u l=0.13u     ; stacked, twice the inverter
Xsun2 s1 arm vss vss sg13_lv_nmos w=0.8u l=0.13u       ; stacked
Xsuk s1 arm vdd vdd sg13_lv_pmos w=0.3u l=0.13u        ; small: ties the stack node high while arm is low

* dn reset: inverter of rstb
Xsdp rstd rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u     ; same rise as the nand
Xsdn rstd rstb vss vss sg13_lv_nmos w=0.4u l=0.13u     ; same fall as the nand stack

* wire loads
Xw2 an vss cparasitic c=0.5f
Xw3 aqb vss cparasitic c=0.5f
Xw4 arm vss cparasitic c=1f
Xw5 un vss cparasitic c=0.5f
Xw6 uqb vss cparasitic c=1f
Xw7 dnn vss cparasitic c=0.5f
Xw8 dqb vss cparasitic c=1f
Xw9 both vss cparasitic c=1f
Xw10 rstb vss cparasitic c=1f
Xw11 rstu vss cparasitic c=1f
Xw12 rstd vss cparasitic c=1f
.ends
