# The leaf sheets are placed by cells/sheets/*.py: run each on a copy of cells/ and
# require the committed sheet back unchanged

namespace eval ::sheettest {
    variable scratch [file join build test_sheets]
    variable runs {
        cmfb {cmfb.py} gm {gm.py} bias {bias.py} buffer {buffer.py}
        capbank_a {capbank.py capbank_a} capbank_b {capbank.py capbank_b}
    }
}

proc ::sheettest::contents {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

file delete -force $::sheettest::scratch
file mkdir $::sheettest::scratch
file copy cells [file join $::sheettest::scratch cells]

foreach {cell command} $::sheettest::runs {
    test sheet_${cell}_rebuilt [list apply {{cell command} {
        set copy [file join $::sheettest::scratch cells]
        exec python3 [file join $copy sheets [lindex $command 0]] {*}[lrange $command 1 end] 2>@1
        expr {[::sheettest::contents [file join $copy $cell.sch]] eq [::sheettest::contents [file join cells $cell.sch]]}
    }} $cell $command]
}

# A sheet edited away from its script is seen
test sheet_edit_seen {
    set copy [file join $::sheettest::scratch cells]
    set path [file join $copy cmfb.sch]
    set handle [open $path a]
    puts $handle "T {stray} 0 0 0 0 0.3 0.3 {}"
    close $handle
    set edited [::sheettest::contents $path]
    exec python3 [file join $copy sheets cmfb.py] 2>@1
    expr {$edited ne [::sheettest::contents [file join cells cmfb.sch]]
          && [::sheettest::contents $path] eq [::sheettest::contents [file join cells cmfb.sch]]}
}
