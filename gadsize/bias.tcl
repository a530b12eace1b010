namespace eval gadsize::bias {}

proc gadsize::bias::design {kit spec cells command} {
    error "gadsize: the bias cells are not sized yet"
}
