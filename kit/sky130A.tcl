# Kit data: sky130A, library sky130_fd_sc_hd. Paths are relative to $PDK_ROOT/sky130A.
# A kit is data: a new kit is a new file like this one, not new code.
return {
    name        sky130A
    library     sky130_fd_sc_hd
    liberty_dir libs.ref/sky130_fd_sc_hd/lib
    liberty     {sky130_fd_sc_hd__%s.lib}
    spice       libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    cdl         libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl
    mag_dir     libs.ref/sky130_fd_sc_hd/mag
    lef         libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
    magicrc     libs.tech/magic/sky130A.magicrc
    netgen_setup libs.tech/netgen/sky130A_setup.tcl
    # Device models: the .lib file and the section per process corner.
    models {
        file     libs.tech/combined/sky130.lib.spice
        sections {tt tt ss ss ff ff}
        # ngspice's junction gmin in every deck (its default, 1e-12 S, holds a node of a
        # -40 C, 0.40 V cell at a third of the supply: nor2_1's output stops at 0.16 V).
        # At 1e-18 nor2_1's fall and rise delays there (5 fF) move by 3e-6 and 2e-7 to
        # 1e-22; every corner's convergence is measured (sta/gmin.tcl). The leakage
        # operating points take their own, lower one.
        gmin     1e-18
    }
    # The RC corner (a key of extract_styles) of a process corner that the kit does not list.
    process_rc {tt nom ss max ff min}
    # Magic extraction style per RC corner (sky130A.tech extract styles).
    extract_styles {nom ngspice() max ngspice(hrhc) min ngspice(lrlc)}
    # Supply pins in the cells' port order convention, with their Liberty pg_pin data.
    supply_pins {
        VGND {pg_type primary_ground related_bias_pin VNB rail ground}
        VNB  {pg_type pwell physical_connection device_layer rail ground}
        VPB  {pg_type nwell physical_connection device_layer rail power}
        VPWR {pg_type primary_power related_bias_pin VPB rail power}
    }
    # Corners the project characterises: device process, temperature (C), supply (V),
    # RC corner of the extraction (a key of extract_styles) and the shipped Liberty, if any.
    corners {
        tt_025C_1v80 {process tt temperature 25 voltage 1.80 rc nom shipped sky130_fd_sc_hd__tt_025C_1v80.lib}
        tt_025C_1v20 {process tt temperature 25 voltage 1.20 rc nom shipped {}}
        tt_025C_0v80 {process tt temperature 25 voltage 0.80 rc nom shipped {}}
        tt_025C_0v60 {process tt temperature 25 voltage 0.60 rc nom shipped {}}
        tt_025C_0v40 {process tt temperature 25 voltage 0.40 rc nom shipped {}}
        tt_n40C_1v80 {process tt temperature -40 voltage 1.80 rc nom shipped {}}
        tt_n40C_1v20 {process tt temperature -40 voltage 1.20 rc nom shipped {}}
        tt_n40C_0v80 {process tt temperature -40 voltage 0.80 rc nom shipped {}}
        tt_n40C_0v60 {process tt temperature -40 voltage 0.60 rc nom shipped {}}
        tt_n40C_0v40 {process tt temperature -40 voltage 0.40 rc nom shipped {}}
        tt_125C_1v80 {process tt temperature 125 voltage 1.80 rc nom shipped {}}
        tt_125C_1v20 {process tt temperature 125 voltage 1.20 rc nom shipped {}}
        tt_125C_0v80 {process tt temperature 125 voltage 0.80 rc nom shipped {}}
        tt_125C_0v60 {process tt temperature 125 voltage 0.60 rc nom shipped {}}
        tt_125C_0v40 {process tt temperature 125 voltage 0.40 rc nom shipped {}}
        ss_100C_1v60 {process ss temperature 100 voltage 1.60 rc max shipped sky130_fd_sc_hd__ss_100C_1v60.lib}
        ff_n40C_1v95 {process ff temperature -40 voltage 1.95 rc min shipped sky130_fd_sc_hd__ff_n40C_1v95.lib}
    }
    # The main job (bin/uscurve all): the corners it characterises and gates when none is
    # named, each with the cells it makes there (spec `cells usable` or `cells spine`);
    # the other cells of a spine corner stay in the unmet list as not built.
    main_job {
        tt_025C_1v80 usable tt_025C_1v20 usable tt_025C_0v80 usable tt_025C_0v60 usable
        tt_025C_0v40 usable
        tt_n40C_1v80 usable tt_125C_1v80 usable tt_n40C_0v40 usable tt_125C_0v40 usable
        tt_n40C_1v20 spine  tt_n40C_0v80 spine  tt_n40C_0v60 spine
        tt_125C_1v20 spine  tt_125C_0v80 spine  tt_125C_0v60 spine
        ss_100C_1v60 usable ff_n40C_1v95 usable
    }
    primary_power  VPWR
    primary_ground VGND
}
