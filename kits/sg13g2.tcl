# FACTS
define_fact name        sg13g2
define_fact signoff_kit ihp-sg13g2
define_fact tech        ihp-sg13g2
define_fact magicrc     ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
define_fact grid        0.005
define_fact vdd         1.2
define_fact nmos        sg13_lv_nmos
define_fact pmos        sg13_lv_pmos
define_fact size_format {w=%su l=%su}
define_fact models      ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib
define_fact corners     {mos_tt mos_ss mos_ff}
define_fact spiceinit   {{osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi}}
define_fact m1_area_min 0.09               ;# M1.d, um2
define_fact m2_area_min 0.144              ;# M2.d, um2
define_fact m3_area_min 0.144              ;# M3.d, um2
define_fact m4_area_min 0.144              ;# M4.d, um2
define_fact tap_area_min 0.122             ;# Act.d, um2
define_fact implant_area_min 0.25          ;# pSD.k, um2
define_fact via1_drawn_with_enclosure 1    ;# Magic's via1 holds the cut with its metal enclosure
define_fact deep_nwell  0
define_fact ring_box_min 1.0            ;# um, keeps Act.e and pSD.l inside a ring
define_fact tie_distance_max 20.0       ;# LU.a and LU.b, um from any active to its tie
define_fact tie_distance_from tap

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
define_layer metal1         metal1
define_layer via1           via1
define_layer metal2         metal2
define_layer via2           via2
define_layer metal3         metal3
define_layer via3           via3
define_layer metal4         metal4
define_layer nwell          nwell

# DESIGN RULES
define_rule w_min               Cnt.a+Cnt.c 0.30   ;# a contact with Cnt.c on both sides; the model goes to 0.15
define_rule l_min               Gat.a       0.13
define_rule poly_space          Gat.b       0.18
define_rule poly_endcap         Gat.c       0.18
define_rule poly_to_diff        Gat.d       0.07
define_rule diff_ext_gate       Act.c       0.23
define_rule diff_width          Act.a       0.15
define_rule diff_space          Act.b       0.21
define_rule gate_to_ptap        pSD.j+pSD.c1 0.33
define_rule gate_to_ntap        pSD.i+pSD.c1 0.33 ;# Magic cuts pSD 0.03 around an n-tap
define_rule cont_size           Cnt.a       0.16
define_rule cont_space          Cnt.b       0.18
define_rule cont_to_gate        Cnt.f       0.11
define_rule diff_encl_cont      Cnt.c       0.07
define_rule diff_encl_cont_end  Cnt.c       0.07
define_rule tap_encl_cont       Cnt.c       0.07
define_rule tap_encl_cont_end   Cnt.c       0.07
define_rule implant_encl_tap    pSD.c1      0.03
define_rule poly_encl_cont      Cnt.d       0.07
define_rule poly_encl_cont_end  Cnt.d       0.07
define_rule pcont_to_diff       Cnt.e       0.14
define_rule pcont_to_ptap       Cnt.e       0.14
define_rule m1_width            M1.a        0.16
define_rule m1_space            M1.b        0.18
define_rule m1_encl_cont        M1.c        0.0
define_rule m1_encl_cont_end    M1.c1       0.05
define_rule via1_size           V1.a        0.19
define_rule via1_space          V1.b        0.22
define_rule m1_encl_via1        V1.c        0.01
define_rule m1_encl_via1_end    V1.c1       0.05
define_rule m2_width            M2.a        0.20
define_rule m2_space            M2.b        0.21
define_rule m2_encl_via1        M2.c        0.005
define_rule m2_encl_via1_end    M2.c1       0.05
define_rule nwell_width         NW.a        0.62
define_rule nwell_space         NW.b        0.62
define_rule nwell_encl_pdiff    NW.c        0.31
define_rule nwell_to_ndiff      NW.d        0.31
define_rule nwell_encl_ntap     NW.e        0.24
define_rule nwell_to_ptap       NW.f        0.24
define_rule via2_size           V2.a+V2.c   0.20   ;# Magic's via2 holds the cut with its metal enclosure
define_rule via2_metal_ext      V2.c1       0.045  ;# more metal2 and metal3 around a drawn via2
define_rule via3_size           V3.a+V3.c   0.20
define_rule via3_metal_ext      V3.c1       0.045
define_rule m3_width            M3.a        0.20
define_rule m3_space            M3.b        0.21
define_rule m4_width            M4.a        0.20
define_rule m4_space            M4.b        0.21
