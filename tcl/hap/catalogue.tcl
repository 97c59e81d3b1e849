# The Hapcel cell catalogue: the one place that names a cell.  Plain Tcl (no
# Magic), read by the Magic package, the characterizer, the benches, the
# Makefile (through scripts/catalogue.tcl) and the tests.  Everything else
# about a cell -- its Verilog model, Liberty function or statetable, arcs and
# `when` states, leakage states, function and energy stimuli -- is derived
# from `next` by tcl/hap/logic.tcl.
#
# Per family:
#   doc      one line: what the cell is
#   drives   the drives offered (cell hap_<family>_<drive>)
#   inputs   input pins, in port order after the output
#   output   the output pin
#   next     the output's next value, Liberty syntax (& | ! and parentheses)
#            over the inputs and the output itself; a family whose `next`
#            names its output holds state
#   rule     the function in words, for `hap::cells` and the datasheet
#   kit      per drive: the nearest kit neighbour, built from kit cells where
#            the kit has no single cell for the function: name (as printed)
#            and net, a list of {instance kit_cell {kit_pin node ...}}; nodes
#            named as the family's pins are the neighbour's ports
#   stage    CI order: central cells first, then the block, then the rest
namespace eval hap {
    variable catalogue {
        c2 {
            doc "symmetric 2-input Muller C-element"
            drives {1 2 4}
            inputs {A B}
            output Z
            next "A&B | Z&(A|B)"
            rule "Z rises when A = B = 1, falls when A = B = 0, holds otherwise"
            kit {
                1 {name "2 a21oi_1 + 2 inv_1" net {
                    Xinva sg13g2_inv_1   {Y ab A A}
                    Xinvb sg13g2_inv_1   {Y bb A B}
                    Xset  sg13g2_a21oi_1 {Y zb A1 A A2 B B1 Z}
                    Xrst  sg13g2_a21oi_1 {Y Z A1 ab A2 bb B1 zb}}}
                2 {name "a21oi_1 + a21oi_2 + 2 inv_1" net {
                    Xinva sg13g2_inv_1   {Y ab A A}
                    Xinvb sg13g2_inv_1   {Y bb A B}
                    Xset  sg13g2_a21oi_1 {Y zb A1 A A2 B B1 Z}
                    Xrst  sg13g2_a21oi_2 {Y Z A1 ab A2 bb B1 zb}}}
                4 {name "2 a21oi_1 + 2 inv_1 + buf_4" net {
                    Xinva sg13g2_inv_1   {Y ab A A}
                    Xinvb sg13g2_inv_1   {Y bb A B}
                    Xset  sg13g2_a21oi_1 {Y zb A1 A A2 B B1 zi}
                    Xrst  sg13g2_a21oi_1 {Y zi A1 ab A2 bb B1 zb}
                    Xbuf  sg13g2_buf_4   {X Z A zi}}}
            }
            stage central
        }
        c2a {
            doc "asymmetric C-element, P acts on Z's rising edge only"
            drives {1 2}
            inputs {A P}
            output Z
            next "A&(P|Z)"
            rule "Z rises when A = P = 1, falls when A = 0 whatever P is, holds otherwise"
            kit {
                1 {name "o21ai_1 + inv_1" net {
                    Xset sg13g2_o21ai_1 {Y zb A1 P A2 Z B1 A}
                    Xinv sg13g2_inv_1   {Y Z A zb}}}
                2 {name "o21ai_1 + inv_2" net {
                    Xset sg13g2_o21ai_1 {Y zb A1 P A2 Z B1 A}
                    Xinv sg13g2_inv_2   {Y Z A zb}}}
            }
            stage central
        }
        pgen {
            doc "XOR-loopback pulse generator: GC from an event and its loopback"
            drives {1}
            inputs {A B}
            output Z
            next "A^B"
            rule "Z = A xor B', B' being B through the cell's inner delay chain: an event on A raises Z until B's answering event has passed the chain"
            kit {
                1 {name "xor2_1 + dlygate4sd3_1" net {
                    Xdly sg13g2_dlygate4sd3_1 {X bd A B}
                    Xxor sg13g2_xor2_1        {X Z A A B bd}}}
            }
            stage central
        }
        arrdet4 {
            doc "four-input arrival detector: all high while S = 0, all low while S = 1"
            drives {1}
            inputs {A B C D S}
            output Z
            next "!S&A&B&C&D | S&!A&!B&!C&!D"
            rule "Z = AND(A,B,C,D) while S = 0, NOR(A,B,C,D) while S = 1"
            kit {
                1 {name "and4_1 + nor4_1 + mux2_1" net {
                    Xand sg13g2_and4_1 {X hi A A B B C C D D}
                    Xnor sg13g2_nor4_1 {Y lo A A B B C C D D}
                    Xmux sg13g2_mux2_1 {X Z A0 hi A1 lo S S}}}
            }
            stage central
        }
        dly2 {
            doc "non-inverting delay element for loopback and select paths"
            drives {1}
            inputs {A}
            output X
            next "A"
            rule "X follows A after the element's delay"
            kit {
                1 {name "dlygate4sd3_1" net {
                    Xdly sg13g2_dlygate4sd3_1 {X X A A}}}
            }
            stage other
        }
    }
    # Commands planned and not built yet: they say so.
    variable planned {}
}
