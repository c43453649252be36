# sky130A kit facts
dict create \
    name sky130A \
    signoff_kit sky130 \
    supply {nominal 1.8 low 1.62 high 1.98} \
    models {lib libs.tech/combined/sky130.lib.spice typical tt slow ss fast ff} \
    magic {
        tech sky130A
        rcfile_rel libs.tech/magic/sky130A.magicrc
        internal_nm 5
        types {
            li locali mcon viali m1 metal1 via1 via1 m2 metal2 via2 via2
            m3 metal3 via3 via3 m4 metal4 via4 via4 m5 metal5
            mim mimcap mimcc mimcc
            ndiff ndiff pdiff pdiff ndiffc ndiffc pdiffc pdiffc
            ptap psubdiff ntap nsubdiff ptapc psubdiffcont ntapc nsubdiffcont
            poly poly polyc polycont nwell nwell
            nmos nmos pmos pmos nmos_lvt nmoslvt pmos_lvt pmoslvt
        }
        saved {mimcc mimcapcontact}
    } \
    xschem {
        rcfile_rel libs.tech/xschem/xschemrc
        symbols {
            nmos sky130_fd_pr/nfet_01v8.sym pmos sky130_fd_pr/pfet_01v8.sym
            nmos_lvt sky130_fd_pr/nfet_01v8_lvt.sym pmos_lvt sky130_fd_pr/pfet_01v8_lvt.sym
            mim sky130_fd_pr/cap_mim_m3_1.sym
        }
        library_rel libs.tech/xschem
        pins {
            nmos {D G S B} pmos {D G S B} nmos_lvt {D G S B} pmos_lvt {D G S B}
            mim {c0 c1}
        }
        spiceprefix X
        attributes {m mult}
    } \
    netlist {W {W {}} L {L {}} MF {MF {}}} \
    devices {
        nmos     {model sky130_fd_pr__nfet_01v8     xschem_model nfet_01v8     lmin 0.15 wmin 0.42}
        pmos     {model sky130_fd_pr__pfet_01v8     xschem_model pfet_01v8     lmin 0.15 wmin 0.42}
        nmos_lvt {model sky130_fd_pr__nfet_01v8_lvt xschem_model nfet_01v8_lvt lmin 0.15 wmin 0.42}
        pmos_lvt {model sky130_fd_pr__pfet_01v8_lvt xschem_model pfet_01v8_lvt lmin 0.35 wmin 0.42}
    } \
    switch {
        bench benches/switch_ron.spice models ss vdd 1.62
        spiceinit libs.tech/ngspice/spinit environment {}
        device_params {w=%W l=%L}
        mid_gate {nmos nmos_lvt pmos pmos_lvt ln 0.15 lp 0.5}
        vcm_gate {nmos nmos_lvt pmos pmos ln 0.15 lp 0.15}
        hold {vrefp 1.0 vrefn 1.0}
        finger_max_um 4.0
        plate {width_f_um 1.25 route_f 23.6e-15}
        ohm_um {
            mid_gate {-40 53500 125 20700}
            vcm_gate {-40 37400 125 10000}
            tg {-40 1270000 125 22900}
            vrefp {-40 4730 125 4570}
            vrefn {-40 831 125 1380}
        }
    } \
    mim {
        model sky130_fd_pr__cap_mim_m3_1 xschem_model cap_mim_m3_1
        density_f_um2 2.0e-15 edge_um 0.15
        side_min_um 2.0 side_max_um 30.0
        bottom m3 top m4 cap mim contact mimcc
        sigma_pct_um 0.47
        other_models {lib libs.tech/ngspice sigma_pct_um 2.8 edge_um -0.025}
    } \
    corners {
        models {
            {.param MC_MM_SWITCH=0}
            {.param MC_PR_SWITCH=0}
            {.param corner_factor=1}
            {.param process_mc_factor=1}
            {.param mismatch_factor=1}
            {.include %pdk%/libs.tech/combined/continuous/parameters_fet_%process%.spice}
            {.include %pdk%/libs.tech/combined/continuous/parameters_res_%res_params%.spice}
            {.include %pdk%/libs.tech/combined/continuous/parameters_cap_%cap_params%.spice}
            {.include %pdk%/libs.tech/combined/continuous/models_global.spice}
            {.include %pdk%/libs.tech/combined/continuous/models_fet.spice}
            {.include %pdk%/libs.tech/combined/continuous/models_bjt.spice}
            {.include %pdk%/libs.tech/combined/continuous/models_diodes.spice}
            {.include %pdk%/libs.tech/combined/continuous/models_resistors.spice}
            {.include %pdk%/libs.tech/combined/continuous/models_capacitors.spice}
            {.include %pdk%/libs.tech/combined/corners/%process%.spice}
            {.include %pdk%/libs.tech/combined/corners/%process%/specialized_cells.spice}
            {.include %pdk%/libs.tech/combined/rescap/res_%res_corner%__cap_%cap_corner%.spice}
            {.include %pdk%/libs.tech/combined/rescap/res_%res_corner%__cap_%cap_corner%__lin.spice}
        }
        process {tt tt ss ss ff ff sf sf fs fs}
        res {nominal {params nom corner typical} high {params high corner high} low {params low corner low}}
        cap {nominal {params nom corner typical} high {params high corner high} low {params low corner low}}
    } \
    rom {
        cell_w 0.42 logic_wn 0.64 logic_wp 0.96 delay_l 0.8 delay_stages {2 5} keeper_l 2.0
        timing {high 0.5 low 1.0 period 8.0 setup 0.3 hold 0.4}
    } \
    rules {
        grid 5
        m1_width 140 m1_space 140 m1_area 83000
        m2_width 140 m2_space 140 m2_area 67600 m2_wide_space 280
        m3_width 300 m3_space 300 m3_area 240000
        m4_width 300 m4_space 300 m4_area 240000
        m5_width 1600 m5_space 1600
        mcon_size 170 mcon_li_enclosure 0 mcon_li_end 0 mcon_m1_enclosure 30 mcon_m1_end 60
        via1_size 260 via1_enclosure 30 via1_end 30
        via2_size 280 via2_m2_enclosure 45 via2_m3_enclosure 25
        via3_size 320 via3_m3_enclosure 30 via3_m4_enclosure 5
        via4_size 1180 via4_m4_enclosure 190 via4_m5_enclosure 310
        mim_space 840 mim_plate_enclosure 140 mim_other_plate 1340
        mimcc_inset 200 mimcc_top_enclosure 5 mim_drop_space 100 mim_tie_space 80 mim_strap_space 0
        li_width 170 li_space 170 li_area 56100
        poly_width 150 poly_space 210 poly_endcap 130 poly_diff 75
        diff_width 150 diff_space 270 diffc_size 170 diffc_gate 55 diffc_enclosure 40 diffc_end 60
        polyc_size 170 polyc_enclosure 50 polyc_end 80 polyc_diff 190
        nwell_pdiff 180 nwell_ndiff 340 nwell_width 840 nwell_space 1270 nwell_ntap 180
        tap_size 170 tapc_enclosure 120
        li_end 80 polyc_pdiff 235 poly_tap 55 gate_tap 270
        lvt_space 360 implant_enclosure 125 implant_space 380
    }
