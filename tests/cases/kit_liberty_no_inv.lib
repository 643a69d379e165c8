library ("nokit") {
    input_threshold_pct_fall : 50.0;
    cell ("nokit__buf_1") {
        area : 1.0;
    }
}
