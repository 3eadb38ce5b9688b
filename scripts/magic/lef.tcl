# Write the LEF abstract of one built cell. env: ULVLS_DIR, ULVLS_CELL.
set dir  $env(ULVLS_DIR)
set cell $env(ULVLS_CELL)
addpath $dir
cd $dir
load $cell
select top cell
# Detailed obstructions, as the kit's own cell LEFs have them. "-hide" is
# not used: in Magic 8.3.629 it reads an uninitialised rectangle (valgrind,
# lefWrite.c:1892) on cells whose met2 is all pin (tie, tap, fill), and
# segfaulted at random in CI.
lef write $cell.lef
quit -noprompt
