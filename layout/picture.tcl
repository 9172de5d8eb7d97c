# Layout picture

# Read the drawn cell named by the environment and plot it at the width asked for
set cell $env(PICTURE_CELL)
gds read $env(PICTURE_GDS)
load $cell
select top cell
expand
plot pnm $env(PICTURE_PNM) $env(PICTURE_WIDTH)
quit -noprompt
