# Logic testbench count followed by the simulator's notice

## Failure
The Verilator testbench printed `failures = N` from its initial block and then called `$finish`. Verilator 5.046
prints its own notice (`- FILE:LINE: Verilog $finish`) and a simulation report after that, so the count was not the
last line of the bench's output, where the logic bench reads it.

## Cause
The notice comes from Verilator's runtime and is printed whatever the argument of `$finish`. The runtime option
`+verilator+quiet` removes the report but not the notice.

## Fix
The count is printed from a `final` block, which Verilator runs after the notice, and the bench passes
`+verilator+quiet`. The `final` block prints the count only when the initial block has run every search, so a
testbench that stops early prints no count and the bench fails.
