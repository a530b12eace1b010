namespace eval gadsize::cm_loop {}

proc gadsize::cm_loop::design {kit spec cells command} {
    error "gadsize: the cm_loop cells are not sized yet"
}
