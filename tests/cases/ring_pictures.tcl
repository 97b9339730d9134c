# Ring pictures under two KLayout modules

# Run from the top of the repository in Magic with the kit's magicrc, with FINRX_PYTHONS naming
# one Python for each module:
#   FINRX_PYTHONS="/usr/bin/python3 /opt/eda/bin/python3" magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tests/cases/ring_pictures.tcl </dev/null
# Each Python draws tests/cases/ring_klayout_VERSION.png with scripts/picture.py.

if {[catch {
    lappend auto_path [file join [pwd] lib]
    package require finrx
    set finrx::build_dir [file join [pwd] build ring_pictures]
    file delete -force $finrx::build_dir
    file mkdir $finrx::build_dir

    # Draw the ring of tests/picture.test
    finrx::guard_ring t_picture_ring -inner {0 0 4.0 2.0}
    set gds [file join $finrx::build_dir gds t_picture_ring.gds]

    # Draw it under each module
    foreach python $env(FINRX_PYTHONS) {
        set version [string trim [exec $python -c "import klayout.db as db; print(db.__version__)"]]
        set folder [file join $finrx::build_dir $version]
        puts [exec $python [file join scripts picture.py] $folder $gds 2>@1]
        set case [file join tests cases ring_klayout_$version.png]
        file copy -force [file join $folder t_picture_ring.png] $case
        puts "ring_pictures: wrote $case with $python"
    }
} message]} {
    puts "ring_pictures: $message"
    exit 1
}
exit 0
