* ota_fd, hand-sized schematic
.subckt ota_fd vdd vss vinp vinn voutp voutn vocm ibias

* bias chain
* The ibias pin is the gate line of every NMOS mirror.
xreference ibias ibias vss vss sg13_lv_nmos w=10u l=2u ng=2
xvbp_sink vbp_sink ibias vss vss sg13_lv_nmos w=10u l=2u ng=2
xvbp_cascode_n vbp vcn vbp_sink vss sg13_lv_nmos w=10u l=2u ng=2
xvbp_cascode vbp vcp vbp_source vdd sg13_lv_pmos w=10u l=0.75u ng=2
xvbp_diode vbp_source vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2
xvcn_source vcn vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2
xvcn_top vcn vcn vcn_middle vss sg13_lv_nmos w=10u l=2u ng=2
xvcn_bottom vcn_middle vcn_middle vss vss sg13_lv_nmos w=10u l=2u ng=2
xvcp_sink vcp ibias vss vss sg13_lv_nmos w=10u l=2u ng=2
* The narrow diode places vcp so that the PMOS sources stay about 60 mV
* above their knee at every corner; its width trims that margin.
xvcp_diode vcp vcp vdd vdd sg13_lv_pmos w=1.05u l=0.75u ng=1

* input pair and tail
xtail tail ibias vss vss sg13_lv_nmos w=100u l=2u ng=20
xinputp foldn vinp tail vss sg13_lv_nmos w=60u l=1u ng=12
xinputn foldp vinn tail vss sg13_lv_nmos w=60u l=1u ng=12

* folded cascode
xsourcep foldp vbp vdd vdd sg13_lv_pmos w=112u l=2u ng=14
xsourcen foldn vbp vdd vdd sg13_lv_pmos w=112u l=2u ng=14
xpcascodep voutp vcp foldp vdd sg13_lv_pmos w=20u l=0.75u ng=4
xpcascoden voutn vcp foldn vdd sg13_lv_pmos w=20u l=0.75u ng=4
xncascodep voutp boostp sinkp vss sg13_lv_nmos w=20u l=2u ng=4
xncascoden voutn boostn sinkn vss sg13_lv_nmos w=20u l=2u ng=4
xfixedp sinkp ibias vss vss sg13_lv_nmos w=5u l=2u ng=1
xfixedn sinkn ibias vss vss sg13_lv_nmos w=5u l=2u ng=1
xcmfbp sinkp vcmfb vss vss sg13_lv_nmos w=15u l=2u ng=3
xcmfbn sinkn vcmfb vss vss sg13_lv_nmos w=15u l=2u ng=3

* cascode boosters
xboosterp boostp sinkp vss vss sg13_lv_nmos w=10u l=2u ng=2
xboostern boostn sinkn vss vss sg13_lv_nmos w=10u l=2u ng=2
xbooster_loadp boostp vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2
xbooster_loadn boostn vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2

* common-mode error amplifier
xerror_tail error_tail ibias vss vss sg13_lv_nmos w=30u l=2u ng=6
xerror_sense error_sense cmsense error_tail vss sg13_lv_nmos w=20u l=1u ng=4
xerror_reference error_reference vocm error_tail vss sg13_lv_nmos w=20u l=1u ng=4
xload_sense error_sense error_sense vdd vdd sg13_lv_pmos w=12u l=1u ng=4
xload_reference error_reference error_reference vdd vdd sg13_lv_pmos w=12u l=1u ng=4
xload_mirror vcmfb error_sense vdd vdd sg13_lv_pmos w=12u l=1u ng=4
xcmfb_diode vcmfb vcmfb vss vss sg13_lv_nmos w=15u l=2u ng=3

* sense resistors
xsensep1 voutp sensep1 vss rhigh w=0.5u l=77u b=0
xsensep2 sensep1 sensep2 vss rhigh w=0.5u l=77u b=0
xsensep3 sensep2 sensep3 vss rhigh w=0.5u l=77u b=0
xsensep4 sensep3 sensep4 vss rhigh w=0.5u l=77u b=0
xsensep5 sensep4 sensep5 vss rhigh w=0.5u l=77u b=0
xsensep6 sensep5 sensep6 vss rhigh w=0.5u l=77u b=0
xsensep7 sensep6 sensep7 vss rhigh w=0.5u l=77u b=0
xsensep8 sensep7 cmsense vss rhigh w=0.5u l=77u b=0
xsensen1 voutn sensen1 vss rhigh w=0.5u l=77u b=0
xsensen2 sensen1 sensen2 vss rhigh w=0.5u l=77u b=0
xsensen3 sensen2 sensen3 vss rhigh w=0.5u l=77u b=0
xsensen4 sensen3 sensen4 vss rhigh w=0.5u l=77u b=0
xsensen5 sensen4 sensen5 vss rhigh w=0.5u l=77u b=0
xsensen6 sensen5 sensen6 vss rhigh w=0.5u l=77u b=0
xsensen7 sensen6 sensen7 vss rhigh w=0.5u l=77u b=0
xsensen8 sensen7 cmsense vss rhigh w=0.5u l=77u b=0

* feed-forward capacitors
xfeedforwardp voutp cmsense cap_cmim w=10u l=10u
xfeedforwardn voutn cmsense cap_cmim w=10u l=10u
.ends ota_fd
