# Layout picture

# Read the drawn cell named by the environment and plot it 800 pixels wide
set cell $env(PICTURE_CELL)
gds read $env(PICTURE_GDS)
load $cell
select top cell
expand
plot pnm $env(PICTURE_PNM) 800
quit -noprompt
