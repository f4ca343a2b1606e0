.subckt ota inp inn outp outn vbp vbpc vbnc vbn vcmo vcmi ph1 ph1b ph2 ph2b trimp trimn vdd vss
* vbnc and vbpc bias the common-gate sense devices of the boosts, which hold the fold nodes at
* 0.2 v and the load drains at vdd less 0.2 v. vcmi is not used inside the cell.

* input pair and tail
xmp0 tail vbp vdd vdd sg13_lv_pmos w=560u l=0.5u ng=140 as=107.6p ad=106.4p ps=621.8u pd=613.2u $ 140 unit fingers, 700 ua
xmp1 trimn inp tail tail sg13_lv_pmos w=210u l=0.3u ng=42 as=41.4p ad=39.9p ps=236.6u pd=226u $ near weak inversion, |vgs| under 0.6 v at ss -20c
xmp2 trimp inn tail tail sg13_lv_pmos w=210u l=0.3u ng=42 as=41.4p ad=39.9p ps=236.6u pd=226u $ as xmp1

* folding sinks, half of each on the common-mode control
xmn1 trimp vbn vss vss sg13_lv_nmos w=214.5u l=1u ng=33 as=41.73p ad=41.73p ps=233.8u pd=233.8u $ 330 ua, long for output resistance
xmn1c trimp cmfb vss vss sg13_lv_nmos w=214.5u l=1u ng=33 as=41.73p ad=41.73p ps=233.8u pd=233.8u $ copy of xmn1, so cmfb rests on vbn
xmn2 trimn vbn vss vss sg13_lv_nmos w=214.5u l=1u ng=33 as=41.73p ad=41.73p ps=233.8u pd=233.8u $ as xmn1
xmn2c trimn cmfb vss vss sg13_lv_nmos w=214.5u l=1u ng=33 as=41.73p ad=41.73p ps=233.8u pd=233.8u $ as xmn1c

* regulated cascodes
xmn3 outp gp trimp vss sg13_lv_nmos w=128u l=0.3u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u $ short, keeps the boost load small
xmn4 outn gn trimn vss sg13_lv_nmos w=128u l=0.3u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u $ as xmn3
xmp3 pp vbp vdd vdd sg13_lv_pmos w=248u l=0.5u ng=62 as=48.32p ad=47.12p ps=280.2u pd=271.6u $ 62 unit fingers, 310 ua
xmp4 pn vbp vdd vdd sg13_lv_pmos w=248u l=0.5u ng=62 as=48.32p ad=47.12p ps=280.2u pd=271.6u $ as xmp3
xmp5 outp hp pp vdd sg13_lv_pmos w=160u l=0.3u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u $ short for a high pole, the boost gives the gain
xmp6 outn hn pn vdd sg13_lv_pmos w=160u l=0.3u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u $ as xmp5

* nmos boost, outp
xmsnp dnp vbnc trimp vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ common gate on the fold node, 10 ua
xmdnp dnp dnp vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ short, keeps the mirror pole above 1 ghz
xmonp gp dnp vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xmdnp
xmlcp gp vbnc lnp vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode, raises the boost gain
xmlnp lnp vbn vss vss sg13_lv_nmos w=6.5u l=1u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ one sink unit finger, 10 ua

* nmos boost, outn
xmsnn dnn vbnc trimn vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ common gate on the fold node, 10 ua
xmdnn dnn dnn vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ short, keeps the mirror pole above 1 ghz
xmonn gn dnn vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xmdnn
xmlcn gn vbnc lnn vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode, raises the boost gain
xmlnn lnn vbn vss vss sg13_lv_nmos w=6.5u l=1u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ one sink unit finger, 10 ua

* pmos boost, outp
xmsp dp vbpc pp vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ common gate on the load drain, 10 ua
xmdp dp dp vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirror
xmop hp dp vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xmdp
xmlp hp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 2 unit fingers, 10 ua

* pmos boost, outn
xmsn dn vbpc pn vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ common gate on the load drain, 10 ua
xmdn dn dn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirror
xmon hn dn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xmdn
xmln hn vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 2 unit fingers, 10 ua

* common-mode feedback
* each cs unit rests on vcmo and vbn in one phase and joins its output and cmfb in the other
xccp cmfb outp cap_cmim w=8u l=8u $ 97 ff
xccn cmfb outn cap_cmim w=8u l=8u
xcsap csapt csapb cap_cmim w=6u l=6u $ 55 ff
xsrapt csapt ph1 vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum size for little charge
xstapt csapt ph2 cmfb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrapn csapb ph1 vcmo vss sg13_lv_nmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ bottom plate at mid-supply: l=0.2u is past the halo, one wide finger for the lowest vth
xsrapp csapb ph1b vcmo vdd sg13_lv_pmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ twice the nmos, which conducts little at mid-supply at ss -20c
xstapn csapb ph2 outp vss sg13_lv_nmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xstapp csapb ph2b outp vdd sg13_lv_pmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xcsan csant csanb cap_cmim w=6u l=6u $ 55 ff
xsrant csant ph1 vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum size for little charge
xstant csant ph2 cmfb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrann csanb ph1 vcmo vss sg13_lv_nmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsranp csanb ph1b vcmo vdd sg13_lv_pmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xstann csanb ph2 outn vss sg13_lv_nmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xstanp csanb ph2b outn vdd sg13_lv_pmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xcsbp csbpt csbpb cap_cmim w=6u l=6u $ 55 ff
xsrbpt csbpt ph2 vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum size for little charge
xstbpt csbpt ph1 cmfb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrbpn csbpb ph2 vcmo vss sg13_lv_nmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsrbpp csbpb ph2b vcmo vdd sg13_lv_pmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xstbpn csbpb ph1 outp vss sg13_lv_nmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xstbpp csbpb ph1b outp vdd sg13_lv_pmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xcsbn csbnt csbnb cap_cmim w=6u l=6u $ 55 ff
xsrbnt csbnt ph2 vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum size for little charge
xstbnt csbnt ph1 cmfb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrbnn csbnb ph2 vcmo vss sg13_lv_nmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsrbnp csbnb ph2b vcmo vdd sg13_lv_pmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xstbnn csbnb ph1 outn vss sg13_lv_nmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xstbnp csbnb ph1b outn vdd sg13_lv_pmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
.ends ota
