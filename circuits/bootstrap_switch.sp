* Constant-Vgs bootstrapped NMOS switch, boosted from terminal a
.subckt bootstrap_switch a b on onb vdd vss wsw=10u
.param cside={sqrt(wsw*1e7)*1e-6}

* main switch
xmsw a g b vss sg13_lv_nmos w={wsw} l=0.13u          ; minimum length for the lowest Ron per gate charge

* boost capacitor, about 15 fF per um of switch width
* Ten times the gate load keeps the boosted Vgs near 0.9 vdd after charge sharing.
xcb top bot cap_cmim w={cside} l={cside}            ; 150 fF at the default width

* recharge while off
xmrst bot onb vss vss sg13_lv_nmos w=4u l=0.13u      ; resets bot ahead of g, so top never lags far above g
xmchg vdd g top top sg13_lv_pmos w=2u l=0.13u        ; gate on g, so it opens as the gate boosts

* boost path while on
xmbot a g bot vss sg13_lv_nmos w={wsw/4} l=0.13u     ; lifts the bottom plate to the input level
xmtop top z g top sg13_lv_pmos w=4u l=0.13u          ; passes the boosted level to the gate
xmzon z on bot vss sg13_lv_nmos w=1u l=0.13u         ; starts the turn-on while bot is still low
xmzg z g bot vss sg13_lv_nmos w=1u l=0.13u           ; keeps z on the input once g is high
xmzoff vdd on z vdd sg13_lv_pmos w=1u l=0.13u        ; parks z at vdd while off

* gate discharge
* Two cascodes keep every Vds under vdd while g sits at vdd plus the input.
* The upper one takes its gate from top, so it stays on while off and shields the lower one while on.
xmgc1 g top gm vss sg13_lv_nmos w=2u l=0.13u        ; upper cascode
xmgc2 gm vdd gd vss sg13_lv_nmos w=2u l=0.13u       ; lower cascode
xmgoff gd onb vss vss sg13_lv_nmos w=2u l=0.13u     ; pulls g to vss when off

* wire loads
cw1 g vss 3f
cw2 top vss 2f
cw3 bot vss 2f
.ends bootstrap_switch
