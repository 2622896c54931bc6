* gm
.subckt gm vdd vss vop von ictl vbn

* input pair
XM1 d1 vop s1 vss sg13_lv_nmos w=20u l=1u ng=4 $ wide, weak inversion keeps 2/gm small and leaves tail headroom
XM2 d2 von s2 vss sg13_lv_nmos w=20u l=1u ng=4 $ matches XM1

* split tails
XT1 s1 vbn vss vss sg13_lv_nmos w=2u l=2u $ one vbn unit, 1 uA
XT2 s2 vbn vss vss sg13_lv_nmos w=2u l=2u $ one vbn unit, 1 uA

* degeneration
XR1 s1 s2 vss rppd w=0.5u l=37.3u b=7 $ about 156 kOhm, with 2/gm sets It*(R + 2/gm) near 0.25 V

* loads and output mirror
XP1 d1 d1 vdd vdd sg13_lv_pmos w=16u l=2u ng=2 $ wide, keeps d1 high enough for XM1 at ss_cold
XP2 d2 d2 vdd vdd sg13_lv_pmos w=16u l=2u ng=2 $ same load on the von side
XP3 ictl d1 vdd vdd sg13_lv_pmos w=25.6u l=2u ng=4 $ 1.6:1 copy of the vop side current into ictl: puts the balanced ring near 640 kHz, 1.25 times the zero-input frequency
.ends gm
