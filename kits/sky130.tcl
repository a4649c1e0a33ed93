# FACTS
define_fact name        sky130
define_fact signoff_kit sky130
define_fact tech        sky130A
define_fact magicrc     sky130A/libs.tech/magic/sky130A.magicrc
define_fact grid        0.005
define_fact vdd         1.8
define_fact nmos        sky130_fd_pr__nfet_01v8
define_fact pmos        sky130_fd_pr__pfet_01v8
define_fact size_format {W=%s L=%s}
define_fact models      sky130A/libs.tech/combined/sky130.lib.spice
define_fact corners     {tt ss ff}
define_fact spiceinit   {{set ngbehavior=hsa} {set ng_nomodcheck}}
define_fact sweep_models continuous/        ;# gm/ID decks take only these files of a corner, to skip the slow legacy models
define_fact m1_area_min 0.083              ;# m1.6, um2
define_fact m2_area_min 0.0676             ;# m2.6, um2
define_fact m3_area_min 0.24               ;# m3.6, um2
define_fact m4_area_min 0.24               ;# m4.4a, um2
define_fact tap_area_min 0.07011           ;# nsd.10b and psd.10b in Magic's rules, um2
define_fact via1_drawn_with_enclosure 1    ;# Magic's via1 includes via.4a on both metals
define_fact deep_nwell  1
define_fact ring_box_min 1.0            ;# um, keeps m1.7 and the psdm.1 and nsdm.1 hole inside a ring
define_fact tie_distance_max 15.0       ;# LU.2 and LU.3, um from any diffusion to a tap contact
define_fact tie_distance_from contact   ;# Magic's full rules grow the tap contacts, not the taps

# MAGIC LAYERS
define_layer ndiff          ndiff
define_layer pdiff          pdiff
define_layer ndiff_contact  ndc
define_layer pdiff_contact  pdc
define_layer ptap           psd
define_layer ntap           nsd
define_layer ptap_contact   psc
define_layer ntap_contact   nsc
define_layer poly           poly
define_layer poly_contact   pc
define_layer local          locali
define_layer local_via      mcon
define_layer metal1         metal1
define_layer via1           via1
define_layer metal2         metal2
define_layer via2           via2
define_layer metal3         metal3
define_layer via3           via3
define_layer metal4         metal4
define_layer nwell          nwell
define_layer dnwell         dnwell

# DESIGN RULES
define_rule w_min               difftap.2   0.42   ;# smallest modelled 01v8 width
define_rule l_min               poly.1a     0.15
define_rule poly_space          poly.2      0.21
define_rule poly_endcap         poly.8      0.13
define_rule poly_to_diff        poly.4      0.075
define_rule diff_ext_gate       poly.7      0.25
define_rule diff_width          difftap.1   0.15
define_rule diff_space          difftap.3   0.27
define_rule gate_to_ptap        difftap.3   0.27   ;# the diffusion spacing holds for a gate too
define_rule gate_to_ntap        difftap.3   0.27
define_rule cont_size           licon.1     0.17
define_rule cont_space          licon.2     0.17
define_rule cont_to_gate        licon.11    0.055
define_rule diff_encl_cont      licon.5a    0.04
define_rule diff_encl_cont_end  licon.5c    0.06
define_rule tap_encl_cont       licon.5a    0.04
define_rule tap_encl_cont_end   licon.7     0.12
define_rule poly_encl_cont      licon.8     0.05
define_rule poly_encl_cont_end  licon.8a    0.08
define_rule pcont_to_diff       licon.14    0.19
define_rule pcont_to_ptap       licon.9+psdm.5a 0.235
define_rule local_width         li.1        0.17
define_rule local_space         li.3        0.17
define_rule local_encl_cont_end li.5        0.08
define_rule local_via_space     mcon.2      0.19
define_rule m1_width            m1.1        0.14
define_rule m1_space            m1.2        0.14
define_rule m1_encl_cont        m1.4        0.03
define_rule m1_encl_cont_end    m1.5        0.06
define_rule via1_size           via.1a      0.15
define_rule via1_space          via.2       0.17
define_rule m1_encl_via1        via.4a      0.055
define_rule m1_encl_via1_end    via.5a      0.085
define_rule m2_width            m2.1        0.14
define_rule m2_space            m2.2        0.14
define_rule m2_encl_via1        m2.4        0.055
define_rule m2_encl_via1_end    m2.5        0.085
define_rule nwell_width         nwell.1     0.84
define_rule nwell_space         nwell.2a    1.27
define_rule nwell_encl_pdiff    difftap.8   0.18
define_rule nwell_to_ndiff      difftap.9   0.34
define_rule nwell_encl_ntap     difftap.10  0.18
define_rule nwell_to_ptap       difftap.11  0.13
define_rule dnwell_width        dnwell.1    3.0
define_rule dnwell_space        dnwell.2    6.3
define_rule nwell_encl_dnwell   nwell.5a    0.4
define_rule dnwell_encl_hole    nwell.6     1.03
define_rule via2_size           via2.1a+via2.4 0.28 ;# Magic's via2 holds the cut with its metal2 enclosure
define_rule via2_metal_ext      via2.4a     0.045  ;# more metal2 and metal3 around a drawn via2
define_rule via3_size           via3.1+via3.4 0.32
define_rule via3_metal_ext      via3.4      0.03
define_rule m3_width            m3.1        0.30
define_rule m3_space            m3.2        0.30
define_rule m4_width            m4.1        0.30
define_rule m4_space            m4.2        0.30
