library ("nokit") {
    cell ("x") {
        area : 1.0;
}
