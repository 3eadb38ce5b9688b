# Write the LEF abstract of one built cell. env: ULVLS_DIR, ULVLS_CELL.
set dir  $env(ULVLS_DIR)
set cell $env(ULVLS_CELL)
addpath $dir
cd $dir
load $cell
select top cell
lef write $cell.lef -hide
quit -noprompt
