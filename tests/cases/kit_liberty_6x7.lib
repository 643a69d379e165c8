library ("nokit") {
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("Y") {
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.02, 0.05, 0.12, 0.28, 0.65");
                    index_2("0.0005, 0.0013, 0.0035, 0.0095, 0.025, 0.068, 0.18");
                    values("1, 2, 3, 4, 5, 6, 7");
                }
            }
        }
    }
}
