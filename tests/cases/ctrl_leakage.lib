library ("ctrl_leakage_case") {
    leakage_power_unit : "1nW";
    nom_voltage : 1.8000000000;
    cell ("sky130_fd_sc_hd__inv_1") {
        leakage_power () {
            value : 0.0020000000;
            when : "A";
        }
        leakage_power () {
            value : 0.0050000000;
            when : "!A";
        }
        area : 3.7536000000;
        cell_leakage_power : 0.0035000000;
        pin ("A") {
            direction : "input";
        }
    }
    cell ("sky130_fd_sc_hd__buf_1") {
        leakage_power () {
            value : 0.0010000000;
            when : "A";
        }
        cell_leakage_power : 0.0040000000;
        ff ("IQ","IQ_N") {
            next_state : "A";
        }
    }
    cell ("sky130_fd_sc_hd__fill_1") {
        area : 0.4600000000;
    }
}
