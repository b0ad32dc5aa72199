# ============================================================================
#  rst.tcl      list tables for the generated documents
# ============================================================================

proc table {lines header body} {
    lappend lines ".. list-table::" "   :header-rows: 1" ""
    foreach record [concat [list $header] $body] {
        set first 1
        foreach cell $record {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    lappend lines ""
    return $lines
}
