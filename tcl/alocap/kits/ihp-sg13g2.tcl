# ihp-sg13g2 kit facts
dict create \
    name ihp-sg13g2 \
    signoff_kit ihp-sg13g2 \
    supply {nominal 1.2 low 1.08 high 1.32} \
    models {lib libs.tech/ngspice/models/cornerMOSlv.lib typical mos_tt slow mos_ss fast mos_ff} \
    magic {
        tech ihp-sg13g2
        rcfile_rel libs.tech/magic/ihp-sg13g2.magicrc
        internal_nm 5
        types {
            li metal1 mcon via1 m1 metal2 via1 via2 m2 metal3 via2 via3
            m3 metal4 via3 via4 m4 metal5 via4 via5 m5 metal6
            mim mimcap mimcc mimcc
            ndiff ndiff pdiff pdiff ndiffc ndiffc pdiffc pdiffc
            ptap psubdiff ntap nsubdiff ptapc psubdiffcont ntapc nsubdiffcont
            poly poly polyc polycont nwell nwell
            nmos nmos pmos pmos
        }
        saved {mimcc mimcapcontact}
    } \
    xschem {
        rcfile_rel libs.tech/xschem/xschemrc
        symbols {
            nmos sg13g2_pr/sg13_lv_nmos.sym pmos sg13g2_pr/sg13_lv_pmos.sym
            mim sg13g2_pr/cap_cmim.sym
        }
        library_rel libs.tech/xschem
        pins {
            nmos {D G S B} pmos {D G S B}
            mim {c0 c1}
        }
        spiceprefix X
        attributes {}
    } \
    netlist {W {w u} L {l u} MF {{} {}}} \
    devices {
        nmos {model sg13_lv_nmos xschem_model sg13_lv_nmos lmin 0.13 wmin 0.48}
        pmos {model sg13_lv_pmos xschem_model sg13_lv_pmos lmin 0.13 wmin 0.48}
    } \
    switch {
        bench benches/switch_ron.spice models mos_ss vdd 1.08
        spiceinit libs.tech/ngspice/.spiceinit environment {PDK ihp-sg13g2}
        device_params {w=%Wu l=%Lu ng=1}
        mid_gate {nmos nmos pmos pmos ln 0.25 lp 0.25}
        hold {vrefp 1.0 vrefn 3.0}
        finger_max_um 16.0
        plate {width_f_um 1.47 route_f 50e-15}
        ohm_um {
            mid_gate {-40 33300 125 13400}
            tg {-40 183000 125 17100}
            vrefp {-40 2410 125 2790}
            vrefn {-40 851 125 1070}
        }
    } \
    mim {
        model cap_cmim xschem_model cap_cmim
        density_f_um2 1.5e-15 edge_um 0.0533
        side_min_um 1.14 side_max_um 75.0
        bottom m4 top m5 cap mim contact mimcc
        sigma_pct_um 1.0
    } \
    rom {
        cell_w 0.48 logic_wn 0.64 logic_wp 0.96 delay_l 1.0 delay_stages {2 5} keeper_l 2.0
        timing {high 0.5 low 1.0 period 8.0 setup 0.3 hold 0.4}
    } \
    rules {
        grid 5
        m1_width 200 m1_space 210 m1_area 144000
        m2_width 200 m2_space 210 m2_area 144000 m2_wide_space 600
        m3_width 200 m3_space 240 m3_area 144000
        m4_width 200 m4_space 240 m4_area 144000
        m5_width 1640 m5_space 1640
        mcon_size 200 mcon_li_enclosure 5 mcon_li_end 45 mcon_m1_enclosure 5 mcon_m1_end 50
        via1_size 200 via1_enclosure 5 via1_end 45
        via2_size 200 via2_m2_enclosure 50 via2_m3_enclosure 5
        via3_size 200 via3_m3_enclosure 50 via3_m4_enclosure 50
        via4_size 620 via4_m4_enclosure 0 via4_m5_enclosure 320
        mim_space 600 mim_plate_enclosure 600 mim_other_plate 840
        mimcc_inset 200 mimcc_top_enclosure 0 mim_drop_space 810 mim_tie_space 920 mim_strap_space 600
        li_width 160 li_space 180 li_area 90000
        poly_width 130 poly_space 180 poly_endcap 180 poly_diff 70
        diff_width 150 diff_space 210 diffc_size 160 diffc_gate 110 diffc_enclosure 70 diffc_end 70
        polyc_size 160 polyc_enclosure 70 polyc_end 70 polyc_diff 140
        nwell_pdiff 310 nwell_ndiff 310 nwell_width 620 nwell_space 620 nwell_ntap 240
        tap_size 160 tapc_enclosure 70
        li_end 50 polyc_pdiff 140 poly_tap 70 gate_tap 330
        lvt_space 210 implant_enclosure 0 implant_space 300
    }
