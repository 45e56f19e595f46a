namespace eval ::harc::rules {
    variable row_height 3.78
}
