# uscurve::liberty -- read, edit and write Liberty (.lib) files as plain Tcl trees.
#
# Tree format (fixed; other packages build trees by hand with it):
#   group node          {group TYPE ARGS CHILDREN}
#                       ARGS: Tcl list of the raw argument tokens as written, quotes kept
#                       (`cell ("inv")` -> {{"inv"}}, `timing ()` -> {}).
#   simple attribute    {attr NAME VALUE}     VALUE: the raw token, quotes kept
#                       (`function : "1";` keeps "1" with its quotes).
#   complex attribute   {complex NAME ARGS}   ARGS: list of raw tokens
#                       (`index_1("0.01, 0.02");` -> {{"0.01, 0.02"}},
#                        `define(a,library,string);` -> {a library string}).
#   Comments are dropped; the order of children and repeated groups/attributes are kept.
#
# Reading (as OpenSTA reads: .lib.gz by its gzip bytes; unquoted bus names, pin(A[3:0])
# and bus(D<7:0>), one token; a stray ';' an empty statement, dropped)
#   parse_file path              -> the library group node
#   parse_text text ?filename?   -> the library group node (the Tcl parser)
#     A path that is missing, a directory or unreadable raises uscurve::fail "FILE: message";
#     malformed input (an empty file too) raises uscurve::fail "FILE:LINE: message". The
#     fast path keeps no line numbers; on an error the text is parsed again with line
#     marks to name the line.
#   parser / set_parser c|tcl    which parser parse_file uses. c: liberty/parse.c, built
#                                with gcc into the build folder at the first parse (Tcl stubs,
#                                so it loads in sta and tclsh), reading the file in chunks
#                                and sharing repeated tokens; it leaves malformed input
#                                (for the message) and non-ASCII tokens to the Tcl parser,
#                                the reference, which is used wherever the C part is not
#                                built (c_error says why; USCURVE_LIBERTY_PARSER=tcl)
# The Liberty files on this machine (the corpus: tests/corpus.test, bench/corpus.tcl)
#   machine_files                every *.lib and *.lib.gz under $PDK_ROOT (not libs.tech,
#                                whose .lib files are SPICE) and $FLOW_HOME/platforms
#   sta_reads path dir           dict ok errors: OpenSTA reads it with no Error line
#   corpus_check path dir        dict: OpenSTA reads it; the C and Tcl trees are equal;
#                                parse -> write -> parse is identical; OpenSTA reads the
#                                rewrite; parse milliseconds of each parser
# Writing (the kit's layout: 4 spaces per level, `name : value;`, `name(arg, arg);`,
# `type ("arg") {`, multi-row values one row per line with ` \` continuations)
#   write node                   -> text
#   write_file node path         atomic write (uscurve::write_file); NAME.gz gzip-compressed
# Navigation and editing (nodes are values; editing returns a new node)
#   kind n                       group | attr | complex
#   type n                       group type, or the attribute name
#   name n                       first argument of a group, unquoted ("" if none);
#                                the name of an attribute
#   args n                       raw argument list of a group / complex attribute
#   children n ?type? ?name?     child nodes, optionally of one type (group type or
#                                attribute name) and one name (unquoted first argument)
#   find n type ?name?           first such child, or "" when there is none
#   attr n name                  raw value of a simple attribute (error naming the group)
#   value n name                 the same, unquoted
#   set_attr n name value        node with the first `name` attribute replaced (or
#                                appended); value is raw, use quote for strings
#   set_children n children      node with new children
#   modify n path cmd            tree with the group at path {{TYPE ?NAME?} ..} replaced
#                                by [{*}cmd group]
#   quote s / unquote s
#   cells lib                    cell groups
#   cell lib name                one cell (error naming the cell and the file)
#   table n                      dict index_1 {..} index_2 {..} ?index_3 {..}? values {{row} ..}
#                                (numbers as written; a 1-D table has one row)
#   make_table type template index1 index2 rows
#                                table group in the kit's number format (num: %.10f);
#                                index2 {} makes a 1-D table (rows = {{v v ..}})
#   num x                        a number as the kit writes table values (%.10f)
#   equal a b                    1 when the trees are identical
#   diff a b                     "" or the path of the first difference
# Libraries as wholes
#   subset lib names             the library with only those cells
#   pins cell                    {{name direction} ..}
#   netlist lib ?top?            Verilog: one instance u_CELL of each cell, pins on ports
#   arc_delays path ?slew? ?load? ?dir? ?op_cond? ?power?
#                                every arc delay of every cell, from OpenSTA in a child
#                                process: dict "CELL FROM->TO ROLE E->E ?when COND?" ->
#                                delays (a conditional arc carries its when); with
#                                op_cond, timed under set_operating_conditions op_cond
#                                (a library's scaled_cell groups for that corner); with
#                                power 1, also "CELL power" -> the instance's power
#                                (internal, switching, leakage, total)
# Readers (child processes; run folders under uscurve::build_dir)
#   check_sta path               dict ok messages output: any Warning/Error fails
#   check_yosys path design.v ?top? ?-script auto|default|map|amap?
#                                dict ok cells generic abc notes messages output: Yosys
#                                maps the design with abc -liberty (auto: strash; map, or
#                                amap when map gives up; default: Yosys's own ABC script)
#                                onto the library's cells only
# Command line
#   uscurve::cli::roundtrip FILE ...   parse -> write (build/roundtrip) -> parse, compare

package require uscurve::core
package provide uscurve::liberty 0.1

namespace eval uscurve::liberty {
    # this package's folder (its data files live beside it)
    variable here [file dirname [file normalize [info script]]]
    # library name -> file it was parsed from (for error messages)
    variable sources
    array set sources {}
    # punctuation becomes separate list elements; braces and backslashes escaped
    # (no backslashes in the tokens, so the state machine's switches compile to
    # jump tables): { -> ((   } -> ))   newline mark -> ,,   stray backslash -> ;;
    # none of these can be a word, since ( ) , ; always stand alone.
    variable map_fast [list "\\\r\n" "\n" "\\\n" "\n" "\r" " " "\{" " (( " "\}" " )) " \
        "(" " ( " ")" " ) " ":" " : " ";" " ; " "," " , " "\\" " ;; "]
    variable map_lines [list "\\\r\n" " ,, " "\\\n" " ,, " "\n" " ,, " "\r" " " \
        "\{" " (( " "\}" " )) " "(" " ( " ")" " ) " ":" " : " ";" " ; " "," " , " \
        "\\" " ;; "]
    # how the tokens read in messages
    variable shown [dict create (( "\{" )) "\}" ";;" "\\"]
    # the channel write_file streams to ("" while write builds a string)
    variable wchan {}
    # the C parser: "" until first needed (UseC), then 1 when loaded, 0 when not (c_error)
    variable use_c {}
    variable c_error {}
}

# ---------------------------------------------------------------- reading

proc uscurve::liberty::parse_file {path} {
    variable sources
    set use_c [UseC]
    # what is wrong with the path, named, before Tcl's own messages can be met
    if {[file isdirectory $path]} { uscurve::fail "$path: is a directory, not a Liberty file" }
    if {![file exists $path]} { uscurve::fail "$path: no such Liberty file" }
    if {![file isfile $path]} { uscurve::fail "$path: not a regular file, not a Liberty file" }
    if {![file readable $path]} { uscurve::fail "$path: cannot read Liberty file (no read permission)" }
    if {$use_c} {
        # the C parser reads the channel itself, in chunks; it leaves errors (for their
        # messages) and what it does not take (non-ASCII tokens) to the Tcl parser
        set fh [Open $path gz]
        if {[catch {CParse $fh [file size $path]} r]} { set r [list fallback $r] }
        if {$gz && [lindex $r 0] eq "ok" && ![eof $fh]} {
            catch {close $fh}
            uscurve::fail "$path: cannot read Liberty file: its gzip stream is cut short"
        }
        catch {close $fh}
        if {[lindex $r 0] eq "ok"} {
            set lib [lindex $r 1]
            set sources([name $lib]) $path
            return $lib
        }
    }
    set lib [parse_text [ReadText $path] $path]
    if {$use_c && [lindex $r 0] eq "err"} {
        # the reference read what the C parser called malformed: a fault of ours
        error "liberty parsers disagree on $path: the C parser stops at line [lindex $r 1], the Tcl parser reads it"
    }
    return $lib
}

# A Liberty file opened for binary reading, through gunzip when it is gzip-compressed
# (by its first bytes, as OpenSTA reads .lib.gz).
proc uscurve::liberty::Open {path {gzvar {}}} {
    if {$gzvar ne ""} { upvar 1 $gzvar gz }
    set gz 0
    if {[catch {
        set fh [open $path rb]
        set magic [read $fh 2]
        seek $fh 0
        if {$magic eq "\x1f\x8b"} { zlib push gunzip $fh; set gz 1 }
        fconfigure $fh -translation binary
    } err]} {
        if {[info exists fh]} { catch {close $fh} }
        uscurve::fail "$path: cannot read Liberty file: $err"
    }
    return $fh
}

# The text of a Liberty file: UTF-8, no end-of-line translation (a \r is white space to the
# tokeniser), gunzipped where compressed.
proc uscurve::liberty::ReadText {path} {
    set fh [Open $path gz]
    if {[catch {
        fconfigure $fh -encoding utf-8 -translation lf
        set text [read $fh]
        # gunzip gives what it could of a stream cut short, without an error
        set cut [expr {$gz && ![eof $fh]}]
        close $fh
    } err]} {
        catch {close $fh}
        uscurve::fail "$path: cannot read Liberty file: $err"
    }
    if {$cut} { uscurve::fail "$path: cannot read Liberty file: its gzip stream is cut short" }
    return $text
}

# Which parser parse_file uses: c (liberty/parse.c, built into the build folder on first
# use) or tcl (the reference, wherever the C part is not built). set_parser c|tcl for tests.
proc uscurve::liberty::parser {} {
    return [expr {[UseC] ? "c" : "tcl"}]
}

# Whether parse_file uses the C parser; the first call builds and loads it (LoadC), so a
# process that never parses never runs gcc nor writes to the build folder.
proc uscurve::liberty::UseC {} {
    variable use_c
    if {$use_c eq ""} { LoadC }
    return $use_c
}

proc uscurve::liberty::set_parser {which} {
    variable use_c
    variable c_error
    switch -- $which {
        tcl { set use_c 0 }
        c {
            if {[info commands ::uscurve::liberty::CParse] eq ""} { LoadC }
            if {[info commands ::uscurve::liberty::CParse] eq ""} {
                uscurve::fail "the C Liberty parser is not built: $c_error"
            }
            set use_c 1
        }
        default { uscurve::fail "set_parser: c or tcl, not '$which'" }
    }
    return $which
}

# Build liberty/parse.c into the build folder (named by the source's checksum, so an edit
# builds anew; atomic, so two processes may race) and load it, on the first parse. Any failure leaves the Tcl
# parser in use and says why in c_error. USCURVE_LIBERTY_PARSER=tcl skips it.
proc uscurve::liberty::LoadC {} {
    variable here
    variable use_c 0
    variable c_error {}
    if {[info exists ::env(USCURVE_LIBERTY_PARSER)] && $::env(USCURVE_LIBERTY_PARSER) eq "tcl"} {
        set c_error "USCURVE_LIBERTY_PARSER=tcl"
        return
    }
    if {[catch {
        set src [file join $here parse.c]
        set so [file join [uscurve::build_dir liberty] \
            usliberty_[format %08x [zlib crc32 [uscurve::read_file $src]]][info sharedlibextension]]
        if {![file exists $so]} {
            # the Tcl build's own flags (tclConfig.sh): headers and the stub library
            set cfg {}
            foreach d [list [file dirname [info library]] /usr/lib/x86_64-linux-gnu/tcl8.6 /usr/lib/tcl8.6 /usr/lib64] {
                set f [file join $d tclConfig.sh]
                if {[file exists $f] && [regexp -line {^TCL_STUB_LIB_SPEC=} [uscurve::read_file $f]]} { set cfg $f; break }
            }
            if {$cfg eq ""} { error "no tclConfig.sh with TCL_STUB_LIB_SPEC (Debian: tcl-dev)" }
            set conf [uscurve::read_file $cfg]
            foreach k {TCL_INCLUDE_SPEC TCL_STUB_LIB_SPEC} {
                regexp -line "^$k='?(\[^'\n\]*)'?" $conf -> flags($k)
            }
            set tmp $so.tmp[pid]
            exec gcc -O2 -fPIC -shared -DUSE_TCL_STUBS {*}$flags(TCL_INCLUDE_SPEC) $src \
                -o $tmp {*}$flags(TCL_STUB_LIB_SPEC) 2>@1
            file rename -force $tmp $so
        }
        load $so Usliberty
        set use_c 1
    } err]} {
        set c_error [lindex [split $err \n] 0]
        if {[info exists tmp]} { file delete $tmp }
    }
}

proc uscurve::liberty::parse_text {text {filename <text>}} {
    variable sources
    set r [Parse $text 0]
    if {[lindex $r 0] ne "ok"} {
        # parse again with line marks to name the line
        set r2 [Parse $text 1]
        if {[lindex $r2 0] eq "err"} { set r $r2 }
        lassign $r - line msg
        if {$line eq ""} { uscurve::fail "$filename: $msg" }
        uscurve::fail "$filename:$line: $msg"
    }
    set lib [lindex $r 1]
    set sources([name $lib]) $filename
    return $lib
}

# Remove /* */ comments (keeping their newlines), minding quoted strings (a quote after
# an odd run of backslashes inside a string does not close it).
proc uscurve::liberty::StripComments {text} {
    set out {}
    set from 0
    while {[regexp -indices -start $from {/\*|"} $text m]} {
        set p [lindex $m 0]
        if {[string index $text $p] eq "\""} {
            # a string: copy it through its closing quote
            set q [expr {$p + 1}]
            while {[set q [string first \" $text $q]] >= 0} {
                set k $q
                while {$k > $p + 1 && [string index $text [expr {$k - 1}]] eq "\\"} { incr k -1 }
                if {($q - $k) % 2 == 0} break
                incr q
            }
            if {$q < 0} { append out [string range $text $from end]; return $out }
            append out [string range $text $from $q]
            set from [expr {$q + 1}]
            continue
        }
        append out [string range $text $from [expr {$p - 1}]]
        set e [string first */ $text [expr {$p + 2}]]
        if {$e < 0} {
            set line [expr {1 + [regexp -all \n [string range $text 0 $p]]}]
            return -code error [list $line "unterminated comment"]
        }
        append out [string repeat \n [regexp -all \n [string range $text $p $e]]]
        set from [expr {$e + 2}]
    }
    append out [string range $text $from end]
    return $out
}

# Comments inside outside pieces (at indices HITS) replaced by their newlines;
# "" when a comment crosses a quote (the caller then strips over the whole text).
proc uscurve::liberty::StripPieces {pieces hits} {
    foreach i $hits {
        if {$i % 2} continue
        set o [lindex $pieces $i]
        while {[set p [string first /* $o]] >= 0} {
            set e [string first */ $o [expr {$p + 2}]]
            if {$e < 0} { return {} }
            set nl [regexp -all \n [string range $o $p $e]]
            set o [string range $o 0 [expr {$p - 1}]][string repeat \n $nl][string range $o [expr {$e + 2}] end]
        }
        lset pieces $i $o
    }
    return $pieces
}

# Split at quotes; join pieces where a quote was escaped (\") inside a string.
proc uscurve::liberty::SplitQuotes {text} {
    set pieces [split $text \"]
    if {[string first "\\\"" $text] < 0} { return $pieces }
    set out {}
    set n [llength $pieces]
    for {set i 0} {$i < $n} {incr i} {
        set p [lindex $pieces $i]
        if {[llength $out] % 2 == 1} {
            # inside a string: an odd run of trailing backslashes escapes the quote
            while {[regexp {(?:^|[^\\])(?:\\\\)*\\$} $p] && $i + 1 < $n} {
                incr i
                append p \" [lindex $pieces $i]
            }
        }
        lappend out $p
    }
    return $out
}

# The tokens of an outside piece holding a bus range: [N:M] or <N:M> right after a word
# character stays inside that word (OpenSTA's BUS_NAME: pin(A_ADDR[9:0])), so its ':' is
# no separator; the rest is tokenised as usual.
proc uscurve::liberty::BusTokens {o map} {
    set sep " \t\n\v\f\r()\{\}:;,\\"
    set toks {}
    set from 0
    set glue 0
    foreach m [regexp -all -inline -indices {[\[<][0-9]+:[0-9]+[\]>]} $o] {
        lassign $m s e
        if {$s == 0 || [string first [string index $o [expr {$s - 1}]] $sep] >= 0} continue
        set seg [string range $o $from [expr {$s - 1}]]
        set t [list {*}[string map $map $seg]]
        if {$glue && $seg ne "" && [string first [string index $seg 0] $sep] < 0} {
            lset toks end [lindex $toks end][lindex $t 0]
            set t [lrange $t 1 end]
        }
        lappend toks {*}$t
        lset toks end [lindex $toks end][string range $o $s $e]
        set glue 1
        set from [expr {$e + 1}]
    }
    set seg [string range $o $from end]
    set t [list {*}[string map $map $seg]]
    if {$glue && $seg ne "" && [string first [string index $seg 0] $sep] < 0} {
        lset toks end [lindex $toks end][lindex $t 0]
        set t [lrange $t 1 end]
    }
    lappend toks {*}$t
    return $toks
}

# The parser: quotes split the text into outside pieces and strings; each outside
# piece is string-mapped into a list of words and punctuation, its string appended,
# and the words walk one state machine. With lines=1 newlines become ",," marks and
# are counted (used only to name the line of an error).
# Returns {ok TREE} or {err LINE MSG} (LINE "" when lines=0).
proc uscurve::liberty::Parse {text lines} {
    variable map_fast
    variable map_lines
    variable shown
    # (lsearch -glob over the pieces, not string first over the text: a search in the
    # whole text converts all of it to UCS-2 first, which costs more than the split)
    set pieces [split $text \"]
    set hits [lsearch -all -glob $pieces {*/\**}]
    if {[llength $hits]} {
        # comments: cheaply when each lies inside one outside piece and no quote is
        # escaped (a piece ending in a backslash), else over the text
        set r {}
        if {![llength [lsearch -all -glob $pieces {*\\}]]} { set r [StripPieces $pieces $hits] }
        if {$r eq ""} {
            if {[catch {StripComments $text} text]} { return [list err {*}$text] }
            set pieces [split $text \"]
        } else {
            set pieces $r
        }
    }
    # an empty text splits into no pieces at all: it is one empty outside piece
    if {![llength $pieces]} { set pieces [list {}] }
    foreach i [lsearch -all -glob $pieces {*\\}] {
        if {$i % 2} {
            # a string ending in a backslash: an escaped quote
            set pieces [SplitQuotes [join $pieces \"]]
            break
        }
    }
    set map [expr {$lines ? $map_lines : $map_fast}]
    set end \x00end
    set open 0
    if {[llength $pieces] % 2 == 0} {
        # odd number of quotes: a string runs to the end of the file. Find the
        # first error up to its opening quote (an earlier string may be the culprit).
        if {!$lines} { return [list err {} "unterminated string"] }
        set open 1
        lset pieces end $end
    } else {
        lappend pieces $end
    }
    set st 0
    set stack {}
    set depth 0
    set cur {}
    set line 1
    set nline 1
    set name {}
    set args {}
    set err {}
    foreach {o q} $pieces {
        # outside pieces repeat (indentation, ", \\" between rows): tokenise each once
        if {[info exists memo($o)]} {
            set toks $memo($o)
        } else {
            if {[regexp {[\[<][0-9]+:[0-9]+[\]>]} $o]} {
                set toks [BusTokens $o $map]
            } else {
                set toks [list {*}[string map $map $o]]
            }
            set memo($o) $toks
        }
        if {[string match *\n* $q]} {
            if {[regexp {(?:^|[^\\])\n} $q]} {
                if {$lines} {
                    foreach tok $toks { if {$tok eq ",,"} { incr line } }
                }
                set err "unterminated string (newline before the closing '\"')"
                break
            }
            # a string continued with backslash-newline: through the machine, with marks
            lappend toks \"$q\"
            if {$lines} {
                foreach nl [regexp -all -inline \n $q] { lappend toks ,, }
            }
            set q $end
        } elseif {$st == 4 && $toks eq ","} {
            # the common case: the next row of values("..", \ "..")
            lappend args \"$q\"
            continue
        }
        foreach tok $toks {
            if {$st == 4} {
                # inside the argument list of NAME(
                switch -exact -- $tok {
                    , {}
                    ) { set st 5 }
                    ( - (( - )) - : - ; - ;; {
                        set err "unexpected '[string map $shown $tok]' in the arguments of '$name'"
                        break
                    }
                    ,, { incr line }
                    default { lappend args $tok }
                }
                continue
            }
            if {$st == 3} {
                # after NAME : VALUE -- an optional ';'
                switch -exact -- $tok {
                    ; { set st 0; continue }
                    ,, { incr line; continue }
                    : {
                        set line $nline
                        set err "missing value after '$name :'"
                        break
                    }
                }
                set st 0
            } elseif {$st == 5} {
                # after NAME(ARGS) -- a group body, or a complex attribute
                switch -exact -- $tok {
                    (( {
                        if {$depth == 0 && [llength $cur]} {
                            set err "more than one top-level group ('$name')"
                            break
                        }
                        lappend stack $name $args $cur $nline
                        set cur {}
                        incr depth
                        set st 0
                        continue
                    }
                    ; { lappend cur [list complex $name $args]; set st 0; continue }
                    ,, { incr line; continue }
                }
                lappend cur [list complex $name $args]
                set st 0
            }
            if {$st == 0} {
                switch -exact -- $tok {
                    )) {
                        if {$depth == 0} { set err "unbalanced '\}'"; break }
                        lassign [lrange $stack end-3 end] ptype pargs pcur
                        set stack [lreplace $stack[set stack {}] end-3 end]
                        set node [list group $ptype $pargs $cur]
                        set cur $pcur[set pcur {}]
                        lappend cur $node
                        incr depth -1
                    }
                    ,, { incr line }
                    ; {}
                    (( - ( - ) - : - , - ;; {
                        set err "unexpected '[string map $shown $tok]'"
                        break
                    }
                    default {
                        if {[string index $tok 0] eq "\""} {
                            set err "unexpected string $tok (expected an attribute or group name)"
                            break
                        }
                        set name $tok
                        set nline $line
                        set st 1
                    }
                }
                continue
            }
            if {$st == 1} {
                # after NAME -- ':' or '('
                switch -exact -- $tok {
                    : { set st 2 }
                    ( { set args {}; set st 4 }
                    ,, { incr line }
                    default {
                        set err "expected ':' or '(' after '$name', found '[string map $shown $tok]'"
                        break
                    }
                }
                continue
            }
            # st 2: after NAME : -- the value
            switch -exact -- $tok {
                (( - )) - ( - ) - : - ; - , {
                    set err "missing value after '$name :' (found '[string map $shown $tok]')"
                    break
                }
                ,, { incr line }
                ;; { set err "unexpected '\\' as the value of '$name'"; break }
                default {
                    if {$depth == 0} { set err "attribute '$name' outside any group"; break }
                    lappend cur [list attr $name $tok]
                    set st 3
                }
            }
        }
        if {$err ne ""} break
        # the string after the piece: an argument or a value (anything else is an error)
        if {$q eq $end} continue
        if {$st == 4} {
            lappend args \"$q\"
        } elseif {$st == 2} {
            if {$depth == 0} { set err "attribute '$name' outside any group"; break }
            lappend cur [list attr $name \"$q\"]
            set st 3
        } elseif {$st == 1} {
            set err "expected ':' or '(' after '$name', found '\"$q\"'"
            break
        } else {
            set err "unexpected string \"$q\" (expected an attribute or group name)"
            break
        }
    }
    if {$err ne ""} {
        return [list err [expr {$lines ? $line : ""}] $err]
    }
    if {$open} { return [list err $line "unterminated string (no closing '\"')"] }
    set eof [expr {$lines ? $line - ([string index $text end] eq "\n") : ""}]
    if {$eof eq "0"} { set eof 1 }
    if {$st == 5} {
        lappend cur [list complex $name $args]
        set st 0
    }
    if {$st in {1 2 4}} {
        return [list err $eof "unexpected end of file after '$name'"]
    }
    if {$depth > 0} {
        set opened [lrange $stack end-3 end]
        return [list err $eof "unexpected end of file: group [lindex $opened 0] ([join [lindex $opened 1] ,]) opened at line [lindex $opened 3] is not closed"]
    }
    if {[llength $cur] != 1 || [lindex $cur 0 0] ne "group"} {
        if {![llength $cur]} { return [list err $eof "empty Liberty file (no library group)"] }
        return [list err $eof "expected one top-level library group, found [llength $cur] statements"]
    }
    return [list ok [lindex $cur 0]]
}

# ---------------------------------------------------------------- writing

proc uscurve::liberty::write {node} {
    set out {}
    Lines $node out
    return "[join $out \n]\n"
}

# NODE's lines onto the list in OUTVAR
proc uscurve::liberty::Lines {node outvar} {
    upvar 1 $outvar out
    switch -- [lindex $node 0] {
        group { Write $node {} out 0 }
        attr { lappend out "[lindex $node 1] : [lindex $node 2];" }
        complex { lappend out [Complex $node {}] }
        default { uscurve::fail "write: not a Liberty node: [string range $node 0 80]" }
    }
}

# Atomic (a temporary file renamed); a path ending in .gz is written gzip-compressed. The
# text goes out cell by cell, so memory holds the tree and one cell's lines, not the file.
proc uscurve::liberty::write_file {node path} {
    variable wchan
    file mkdir [file dirname $path]
    set tmp $path.tmp[pid]
    if {[catch {
        set fh [open $tmp wb]
        if {[string match *.gz $path]} { zlib push gzip $fh }
        fconfigure $fh -translation lf -encoding utf-8 -buffersize 1048576
        set wchan $fh
        set out {}
        Lines $node out
        if {[llength $out]} { puts $fh [join $out \n] }
        set wchan {}
        close $fh
    } err opts]} {
        set wchan {}
        if {[info exists fh]} { catch {close $fh} }
        file delete $tmp
        return -options $opts $err
    }
    file rename -force $tmp $path
    return $path
}

proc uscurve::liberty::Complex {node ind} {
    lassign $node - name args
    if {$name eq "values" && [llength $args] > 1} {
        set sep ", \\\n$ind    "
        return "$ind$name\([join $args $sep]);"
    }
    if {$name eq "define"} {
        return "$ind$name\([join $args ,]);"
    }
    return "$ind$name\([join $args {, }]);"
}

proc uscurve::liberty::Write {node ind outvar depth} {
    upvar 1 $outvar out
    variable wchan
    lassign $node kind type args children
    if {$type eq "wire_load"} {
        lappend out "$ind$type\([join $args ,]) \{"
    } else {
        lappend out "$ind$type ([join $args ,]) \{"
    }
    set in "$ind    "
    set last {}
    foreach c $children {
        lassign $c k n v
        switch -exact -- $k {
            attr {
                if {$v eq ""} { uscurve::fail "write: attribute '$n' in $type ([join $args ,]) has an empty value" }
                lappend out "$in$n : $v;"
            }
            complex {
                if {$n eq "values" && [llength $v] > 1} {
                    lappend out "$in$n\([join $v ", \\\n$in    "]);"
                } elseif {$n eq "define"} {
                    lappend out "$in$n\([join $v ,]);"
                } else {
                    lappend out "$in$n\([join $v {, }]);"
                }
            }
            group {
                if {$depth == 0 && $n eq "cell"} { lappend out {} }
                Write $c $in out [expr {$depth + 1}]
                # write_file: what the library's groups made so far goes out
                if {$depth == 0 && $wchan ne "" && [llength $out] > 1000} {
                    puts $wchan [join $out \n]
                    set out {}
                }
            }
            default { uscurve::fail "write: not a Liberty node in $type ([join $args ,]): [string range $c 0 80]" }
        }
        set last $c
    }
    if {$depth == 0 && [lindex $last 0] eq "group" && [lindex $last 1] eq "cell"} { lappend out {} }
    lappend out "$ind\}"
}

# ---------------------------------------------------------------- navigation

proc uscurve::liberty::kind {n} { return [lindex $n 0] }
proc uscurve::liberty::type {n} { return [lindex $n 1] }
proc uscurve::liberty::args {n} { return [lindex $n 2] }

proc uscurve::liberty::name {n} {
    if {[lindex $n 0] eq "group"} { return [unquote [lindex $n 2 0]] }
    return [lindex $n 1]
}

proc uscurve::liberty::quote {s} { return "\"$s\"" }

proc uscurve::liberty::unquote {s} {
    if {[string length $s] >= 2 && [string index $s 0] eq "\"" && [string index $s end] eq "\""} {
        return [string range $s 1 end-1]
    }
    return $s
}

# "cell (inv_2)" -- a group's label for messages
proc uscurve::liberty::Label {n} {
    if {[lindex $n 0] eq "group"} { return "[lindex $n 1] ([join [lindex $n 2] ,])" }
    return [lindex $n 1]
}

proc uscurve::liberty::children {n {type {}} {nm {}}} {
    if {[lindex $n 0] ne "group"} { uscurve::fail "children: [Label $n] is not a group" }
    if {$type eq "" && $nm eq ""} { return [lindex $n 3] }
    set out {}
    foreach c [lindex $n 3] {
        if {$type ne "" && [lindex $c 1] ne $type} continue
        if {$nm ne "" && [name $c] ne $nm} continue
        lappend out $c
    }
    return $out
}

proc uscurve::liberty::find {n type {nm {}}} {
    foreach c [lindex $n 3] {
        if {[lindex $c 1] ne $type} continue
        if {$nm ne "" && [name $c] ne $nm} continue
        return $c
    }
    return {}
}

proc uscurve::liberty::attr {n nm} {
    foreach c [lindex $n 3] {
        if {[lindex $c 0] eq "attr" && [lindex $c 1] eq $nm} { return [lindex $c 2] }
    }
    uscurve::fail "[Label $n] has no attribute '$nm'"
}

proc uscurve::liberty::value {n nm} { return [unquote [attr $n $nm]] }

proc uscurve::liberty::set_attr {n nm val} {
    set ch [lindex $n 3]
    set i 0
    foreach c $ch {
        if {[lindex $c 0] eq "attr" && [lindex $c 1] eq $nm} {
            return [lreplace $n 3 3 [lreplace $ch $i $i [list attr $nm $val]]]
        }
        incr i
    }
    lappend ch [list attr $nm $val]
    return [lreplace $n 3 3 $ch]
}

proc uscurve::liberty::set_children {n ch} { return [lreplace $n 3 3 $ch] }

# The tree with the group at PATH replaced by [{*}CMD group]. PATH is a list of steps
# {TYPE ?NAME?}, each the first child group of that type (and name), e.g.
#   modify $lib {{cell sky130_fd_sc_hd__inv_2} {pin Y} timing cell_rise} {apply {t {..}}}
proc uscurve::liberty::modify {n path cmd} {
    if {![llength $path]} { return [{*}$cmd $n] }
    lassign [lindex $path 0] type nm
    set ch [lindex $n 3]
    set i 0
    foreach c $ch {
        if {[lindex $c 0] eq "group" && [lindex $c 1] eq $type && ($nm eq "" || [name $c] eq $nm)} {
            set new [modify $c [lrange $path 1 end] $cmd]
            return [lreplace $n 3 3 [lreplace $ch $i $i $new]]
        }
        incr i
    }
    uscurve::fail "[Label $n] has no group $type[expr {$nm eq "" ? "" : " ($nm)"}]"
}

proc uscurve::liberty::cells {lib} { return [children $lib cell] }

proc uscurve::liberty::cell {lib nm} {
    variable sources
    set c [find $lib cell $nm]
    if {$c ne ""} { return $c }
    set l [name $lib]
    set from [expr {[info exists sources($l)] ? " (read from $sources($l))" : ""}]
    uscurve::fail "cell '$nm' is not in library '$l'$from"
}

# numbers of a table argument: "0.1, 0.2" -> {0.1 0.2}
proc uscurve::liberty::Numbers {args} {
    set out {}
    foreach a $args {
        foreach x [split [string map {, " " \t " " \n " " \\ " "} [unquote $a]] " "] {
            if {$x ne ""} { lappend out $x }
        }
    }
    return $out
}

proc uscurve::liberty::table {n} {
    set d [dict create index_1 {} index_2 {}]
    set rows {}
    foreach c [lindex $n 3] {
        if {[lindex $c 0] ne "complex"} continue
        switch -- [lindex $c 1] {
            index_1 - index_2 - index_3 { dict set d [lindex $c 1] [Numbers {*}[lindex $c 2]] }
            values {
                foreach r [lindex $c 2] { lappend rows [Numbers $r] }
            }
        }
    }
    dict set d values $rows
    return $d
}

proc uscurve::liberty::make_table {type template index1 index2 rows} {
    set ch {}
    set q [expr {[string index $template 0] eq "\"" ? $template : [quote $template]}]
    lappend ch [list complex index_1 [list [Row $index1]]]
    if {[llength $index2]} { lappend ch [list complex index_2 [list [Row $index2]]] }
    set vals {}
    foreach r $rows { lappend vals [Row $r] }
    lappend ch [list complex values $vals]
    return [list group $type [list $q] $ch]
}

# the kit's table numbers: %.10f (0.0000382000), zero without a sign
proc uscurve::liberty::num {x} {
    if {$x == 0} { return 0.0000000000 }
    return [format %.10f $x]
}

proc uscurve::liberty::Row {nums} {
    set f {}
    foreach x $nums { lappend f [num $x] }
    return "\"[join $f {, }]\""
}

# ---------------------------------------------------------------- comparison

proc uscurve::liberty::equal {a b} {
    return [expr {[diff $a $b] eq ""}]
}

# "" when identical, else "PATH: what differs" for the first difference (depth
# first), e.g. library ("x")/cell ("inv")/pin ("Y")/timing ()#2/cell_rise ("t")/values: ..
# (#k: the k-th of several siblings with the same label)
proc uscurve::liberty::diff {a b} {
    lassign $a ka ta aa ca
    lassign $b kb tb ab cb
    if {$ka ne $kb || $ta ne $tb} {
        return "[Label $a]: [Label $b] ($kb) instead of [Label $a] ($ka)"
    }
    if {$ka eq "attr"} {
        if {$aa ne $ab} { return "$ta: value $aa vs $ab" }
        return {}
    }
    if {[llength $aa] != [llength $ab]} {
        return "[Label $a]: arguments ([join $aa ,]) vs ([join $ab ,])"
    }
    foreach x $aa y $ab {
        if {$x ne $y} { return "[Label $a]: argument $x vs $y" }
    }
    if {$ka ne "group"} { return {} }
    set na [llength $ca]
    set nb [llength $cb]
    set i 0
    foreach x $ca y $cb {
        if {$i >= $na || $i >= $nb} break
        if {[lindex $x 0] eq "group" || [lindex $y 0] eq "group" || ![SameLeaf $x $y]} {
            # groups recurse; leaves compare element by element (hand-built nodes may be
            # spaced differently, and no string of a whole node is made)
            set d [diff $x $y]
            if {$d ne ""} {
                # number the child among siblings with the same label
                set lx [Label $x]
                set same 0
                set k 0
                set j 0
                foreach s $ca {
                    if {[lindex $s 1] eq [lindex $x 1] && [Label $s] eq $lx} {
                        incr same
                        if {$j <= $i} { incr k }
                    }
                    incr j
                }
                if {$same > 1} { set d "$lx#$k[string range $d [string length $lx] end]" }
                return "[Label $a]/$d"
            }
        }
        incr i
    }
    if {$na != $nb} {
        return "[Label $a]: $na children vs $nb"
    }
    return {}
}

# 1 when two attribute nodes are the same, element by element
proc uscurve::liberty::SameLeaf {x y} {
    lassign $x kx nx vx
    lassign $y ky ny vy
    if {$kx ne $ky || $nx ne $ny || [llength $x] != [llength $y]} { return 0 }
    if {$kx ne "complex"} { return [expr {$vx eq $vy}] }
    if {[llength $vx] != [llength $vy]} { return 0 }
    foreach a $vx b $vy {
        if {$a ne $b} { return 0 }
    }
    return 1
}

# ---------------------------------------------------------------- libraries as wholes

# The library with only the named cells (everything else at library level kept).
proc uscurve::liberty::subset {lib names} {
    foreach n $names { cell $lib $n }
    set ch {}
    foreach c [lindex $lib 3] {
        if {[lindex $c 0] eq "group" && [lindex $c 1] eq "cell" && [name $c] ni $names} continue
        lappend ch $c
    }
    return [lreplace $lib 3 3 $ch]
}

# Pins of a cell as {name direction} (pin groups directly in the cell; bus and
# bundle groups are not used by sky130_fd_sc_hd and raise an error).
proc uscurve::liberty::pins {c} {
    set out {}
    foreach p [lindex $c 3] {
        if {[lindex $p 0] ne "group"} continue
        switch -- [lindex $p 1] {
            pin { lappend out [list [name $p] [value $p direction]] }
            bus - bundle { uscurve::fail "cell [name $c]: [lindex $p 1] groups are not supported" }
        }
    }
    return $out
}

# Verilog module TOP with one instance u_CELL of every cell of the library, each
# signal pin on its own port (p<i>_<pin>); internal pins are left open.
proc uscurve::liberty::netlist {lib {top top}} {
    set ports {}
    set decls {}
    set insts {}
    set i 0
    foreach c [cells $lib] {
        set cn [name $c]
        set conns {}
        foreach pd [pins $c] {
            lassign $pd pn dir
            set dir [string map {"\"" ""} $dir]
            set kw [dict get {input input output output inout inout internal {}} $dir]
            if {$kw eq ""} continue
            set port p${i}_$pn
            lappend ports $port
            lappend decls "  $kw $port;"
            lappend conns ".$pn\($port\)"
        }
        lappend insts "  $cn u_$cn ([join $conns {, }]);"
        incr i
    }
    return "module $top ([join $ports {, }]);\n[join $decls \n]\n[join $insts \n]\nendmodule\n"
}

# Run a Tcl script in a child OpenSTA; returns {rc OUTPUT}.
proc uscurve::liberty::run_sta {script dir} {
    set f [file join $dir run.tcl]
    uscurve::write_file $f $script
    set rc [catch {exec sta -no_init -no_splash -exit $f 2>@1} out]
    return [list $rc $out]
}

# Every arc delay of every cell of a Liberty, computed by OpenSTA in a child
# process on a netlist with one instance of each cell (input slew SLEW ns on every
# input, LOAD pF on every output). Returns a dict
#   "CELL FROM->TO ROLE FROMEDGE->TOEDGE" -> {delays (seconds, full precision)}
proc uscurve::liberty::arc_delays {path {slew 0.05} {load 0.01} {dir {}} {op_cond {}} {power 0}} {
    set lib [parse_file $path]
    if {$dir eq ""} { set dir [uscurve::build_dir arcs [file rootname [file tail $path]]] }
    file mkdir $dir
    set v [file join $dir netlist.v]
    uscurve::write_file $v [netlist $lib]
    set opc [expr {$op_cond eq "" ? "" : "set_operating_conditions [list $op_cond]"}]
    set script [string map [list @LIB@ [list [file normalize $path]] @V@ [list $v] \
                                 @SLEW@ $slew @LOAD@ $load @OPC@ $opc @POWER@ [expr {$power ? 1 : 0}]] {
read_liberty @LIB@
read_verilog @V@
link_design top
@OPC@
set_input_transition @SLEW@ [all_inputs]
set_load @LOAD@ [all_outputs]
sta::find_delays
foreach inst [get_cells *] {
    set cn [get_name [$inst liberty_cell]]
    foreach edge [sta::instance_edges $inst] {
        set from [get_name [[$edge from_pin] port]]
        set to [get_name [[$edge to_pin] port]]
        foreach arc [$edge timing_arcs] {
            set cond [$edge cond]
            set when [expr {$cond eq "" ? "" : " when $cond"}]
            puts "ARC\t$cn $from->$to [$edge role] [$arc from_edge]->[$arc to_edge]$when\t[$edge arc_delays $arc]"
        }
    }
    if {@POWER@} { puts "ARC\t$cn power\t[sta::instance_power $inst [sta::cmd_scene]]" }
}
}]
    lassign [run_sta $script $dir] rc out
    if {$rc} { uscurve::fail "arc_delays $path: sta failed: [string range $out 0 2000]" }
    set d [dict create]
    foreach line [split $out \n] {
        if {[string match ARC\t* $line]} {
            lassign [split $line \t] - key val
            # an edge may carry two arcs with the same edges (conditions): number them
            set k $key
            set n 1
            while {[dict exists $d $k]} { set k "$key #[incr n]" }
            dict set d $k $val
        }
    }
    return $d
}

# ---------------------------------------------------------------- the machine's Liberty files

proc uscurve::liberty::machine_files {} {
    set roots {}
    if {[info exists ::env(PDK_ROOT)] && [file isdirectory $::env(PDK_ROOT)]} { lappend roots $::env(PDK_ROOT) }
    if {[info exists ::env(FLOW_HOME)] && [file isdirectory [file join $::env(FLOW_HOME) platforms]]} {
        lappend roots [file join $::env(FLOW_HOME) platforms]
    }
    if {![llength $roots]} { uscurve::fail "machine_files: neither \$PDK_ROOT nor \$FLOW_HOME/platforms is a folder" }
    set out {}
    foreach f [split [exec find -L {*}$roots -type f ( -name *.lib -o -name *.lib.gz ) 2>/dev/null] \n] {
        if {$f eq "" || "libs.tech" in [file split $f] || [file tail $f] eq "cds.lib"} continue
        lappend out $f
    }
    return [lsort $out]
}

# OpenSTA reads PATH in a child process: ok when it exits 0 with no Error line (warnings
# allowed: the kits' files carry many).
proc uscurve::liberty::sta_reads {path dir} {
    file mkdir $dir
    lassign [run_sta "read_liberty [list [file normalize $path]]\n" $dir] rc out
    set errs [lsearch -all -inline -regexp [split $out \n] {Error}]
    if {$rc && ![llength $errs]} { lappend errs "sta exited with an error" }
    return [dict create ok [expr {!$rc && ![llength $errs]}] errors $errs]
}

# One file of the corpus: does OpenSTA read it; are the C and Tcl parsers' trees equal;
# is parse -> write -> parse identical; does OpenSTA read the rewrite. Parse times in ms.
# A file the parsers reject gives parse_error (the message) and no later step.
proc uscurve::liberty::corpus_check {path dir} {
    variable use_c
    set was [UseC]
    file mkdir $dir
    set r [dict create file $path bytes [file size $path]]
    dict set r sta_ok [dict get [sta_reads $path [file join $dir sta]] ok]
    set trees {}
    foreach which {c tcl} {
        if {$which eq "c" && [info commands CParse] eq ""} continue
        set_parser $which
        set t0 [clock microseconds]
        set bad [catch {parse_file $path} t]
        dict set r ${which}_ms [expr {([clock microseconds] - $t0) / 1000.0}]
        if {$bad} {
            set use_c $was
            dict set r parse_error [lindex [split $t \n] 0]
            return $r
        }
        lappend trees $t
        unset t
    }
    set use_c $was
    dict set r c_equal [expr {[llength $trees] == 2 && [equal {*}$trees]}]
    set out [file join $dir [file tail $path]]
    write_file [lindex $trees 0] $out
    dict set r roundtrip [diff [lindex $trees 0] [parse_file $out]]
    dict set r rewrite_sta_ok [dict get [sta_reads $out [file join $dir sta_rewrite]] ok]
    file delete $out
    return $r
}

# ---------------------------------------------------------------- readers

# OpenSTA reads the Liberty in a child process; any Warning or Error line fails.
# Returns dict ok 0|1 messages {lines with Warning/Error} output {all output}.
proc uscurve::liberty::check_sta {path} {
    set dir [uscurve::build_dir readers sta [file rootname [file tail $path]]]
    lassign [run_sta "read_liberty [list [file normalize $path]]\n" $dir] rc out
    set msgs {}
    foreach line [split $out \n] {
        if {[regexp {Warning|Error} $line]} { lappend msgs $line }
    }
    if {$rc && ![llength $msgs]} { lappend msgs "sta exited with an error" }
    return [dict create ok [expr {!$rc && ![llength $msgs]}] messages $msgs output $out]
}

# Yosys maps a Verilog design onto the Liberty's cells with ABC. The script, -script:
#   auto     (the default) `strash; map`; ABC's `map` builds supergates from the
#            library's delays and gives up on very slow libraries (near-threshold
#            corners: "Mapping has failed", its delays beyond 10 us), so then the area
#            mapper `amap` is tried and the result's notes say so
#   default  Yosys's own ABC script (`abc -liberty LIB`, no -script): it fails ("ABC
#            failed with status B") on a library without a buffer
#   map      `strash; map` only          amap  `strash; amap` only
# Returns dict
#   ok 0|1  cells {CELL COUNT ...}  generic {$ cells left}  abc {script used: "default"
#   or its commands}  notes {..}  messages {errors}  output {Yosys log}
# ok needs a successful run whose mapped design uses only cells of the library.
# The small design the reader checks map onto a library (liberty/readers_design.v).
proc uscurve::liberty::readers_design {} {
    variable here
    return [file join $here readers_design.v]
}

uscurve::define_cmd_args "uscurve::liberty::check_yosys" {path design.v [top] [-script auto|default|map|amap]}

proc uscurve::liberty::check_yosys {path design args} {
    set top ""
    if {[llength $args] && ![string match -* [lindex $args 0]]} {
        set top [lindex $args 0]
        set args [lrange $args 1 end]
    }
    uscurve::parse_key_args uscurve::liberty::check_yosys args keys {-script}
    if {[llength $args]} { uscurve::fail "check_yosys: unexpected '$args'\nusage: [uscurve::usage uscurve::liberty::check_yosys]" }
    set script [expr {[info exists keys(-script)] ? $keys(-script) : "auto"}]
    set scripts {auto {strash map} default {} map {strash map} amap {strash amap}}
    if {![dict exists $scripts $script]} {
        uscurve::fail "check_yosys: -script is one of [dict keys $scripts], not '$script'"
    }
    set design [file normalize $design]
    if {$top eq ""} {
        set top [file rootname [file tail $design]]
        if {[regexp {module\s+(\w+)} [uscurve::read_file $design] -> m]} { set top $m }
    }
    set notes {}
    set r [YosysRun $path $design $top [dict get $scripts $script]]
    if {$script eq "auto" && ![dict get $r ok] && [string match "*Mapping has failed*" [dict get $r output]]} {
        lappend notes "ABC map failed on [file tail $path]; mapped with amap instead"
        set r [YosysRun $path $design $top {strash amap}]
    }
    dict set r notes $notes
    return $r
}

# One Yosys run: abcscript is ABC's commands, or empty for Yosys's default ABC script.
proc uscurve::liberty::YosysRun {path design top abcscript} {
    # Yosys' abc hangs with a long TMPDIR and no TERM: keep the run folder short; one
    # folder per library and script, so runs of two scripts never share one
    set tag [expr {[llength $abcscript] ? [join $abcscript _] : "default"}]
    set dir [uscurve::build_dir y [file rootname [file tail $path]] $tag]
    set lib [file normalize $path]
    set abccmd "abc -liberty $lib"
    if {[llength $abcscript]} {
        set abc [file join $dir map.abc]
        uscurve::write_file $abc "[join $abcscript \n]\n"
        append abccmd " -script $abc"
    }
    set ys [file join $dir run.ys]
    set logf [file join $dir yosys.log]
    file delete $logf
    uscurve::write_file $ys [join [list \
        "read_liberty -lib $lib" \
        "read_verilog $design" \
        "synth -flatten -top $top" \
        $abccmd \
        "opt_clean" \
        "stat -liberty $lib"] \n]\n
    set env_saved [array get ::env]
    set ::env(TMPDIR) $dir
    if {![info exists ::env(TERM)] || $::env(TERM) eq ""} { set ::env(TERM) dumb }
    set rc [catch {exec yosys -q -s $ys -l $logf 2>@1} out]
    array unset ::env
    array set ::env $env_saved
    set log [expr {[file exists $logf] ? [uscurve::read_file $logf] : $out}]
    # the cells of the library
    set names {}
    if {[catch {cells [parse_file $path]} cs]} { set cs {} }
    foreach c $cs { lappend names [name $c] }
    # the last stat's cell table: "COUNT [AREA] CELL" lines
    set counts [dict create]
    set generic {}
    set msgs {}
    set stat [string range $log [string last "Printing statistics" $log] end]
    foreach line [split $stat \n] {
        set w [regexp -all -inline {\S+} $line]
        set cell [lindex $w end]
        if {[llength $w] < 2 || !([string match {$*} $cell] || $cell in $names)} continue
        set cnt [lindex $w 0]
        if {![string is integer -strict $cnt]} continue
        if {[string match {$*} $cell]} { lappend generic $cell }
        dict incr counts $cell $cnt
    }
    foreach line [split $log \n] {
        if {[regexp {ERROR|Error} $line]} { lappend msgs $line }
    }
    if {$rc} { lappend msgs "yosys failed: [string range $out 0 500]" }
    set ok [expr {!$rc && [dict size $counts] > 0 && ![llength $generic] && ![llength $msgs]}]
    return [dict create ok $ok cells $counts generic $generic \
        abc [expr {[llength $abcscript] ? $abcscript : "default"}] messages $msgs output $log]
}

# ---------------------------------------------------------------- command line

namespace eval uscurve::cli {}

uscurve::define_cmd_args uscurve::cli::roundtrip {FILE ...}

# Each FILE: parse, write under build/roundtrip, parse again, compare. "FILE: identical" on
# stdout; every error is one line on stderr naming the file ("uscurve roundtrip: FILE...").
# Returns 0 when every file is identical, 1 when one differs, 2 when one cannot be read.
proc uscurve::cli::roundtrip {args} {
    uscurve::check_argc_ge1 uscurve::cli::roundtrip $args
    set rc 0
    set dir [uscurve::build_dir roundtrip]
    foreach f $args {
        if {[catch {uscurve::liberty::parse_file $f} t1 opts]} {
            # a fault of ours (not the file's) keeps its stack
            if {![uscurve::user_error $opts]} { return -options $opts $t1 }
            uscurve::puts_stderr "uscurve roundtrip: $t1"
            set rc 2
            continue
        }
        set out [file join $dir [file tail $f]]
        if {[catch {uscurve::liberty::write_file $t1 $out} err]} {
            uscurve::puts_stderr "uscurve roundtrip: $f: cannot write $out: [lindex [split $err \n] 0]"
            set rc 2
            continue
        }
        if {[catch {uscurve::liberty::parse_file $out} t2]} {
            uscurve::puts_stderr "uscurve roundtrip: $f: rewrite does not parse: $t2"
            set rc [expr {max($rc, 1)}]
            continue
        }
        set d [uscurve::liberty::diff $t1 $t2]
        if {$d eq ""} {
            puts "$f: identical"
        } else {
            uscurve::puts_stderr "uscurve roundtrip: $f: differs at $d"
            set rc [expr {max($rc, 1)}]
        }
    }
    return $rc
}

# The index points of a cell's first cell_rise table: {index_1 index_2} (library units).
proc uscurve::liberty::cell_grid {lib cell} {
    set c [cell $lib $cell]
    foreach p [children $c pin] {
        foreach t [children $p timing] {
            set tab [find $t cell_rise]
            if {$tab eq ""} continue
            set d [table $tab]
            return [list [dict get $d index_1] [dict get $d index_2]]
        }
    }
    uscurve::fail "cell $cell has no cell_rise table in library [name $lib]"
}
