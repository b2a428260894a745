# LEF abstract of the drawn buffer: pins from the top cell's ports, everything else under OBS
load vcom_buffer

# the thick-oxide area reaches 1 um past the shapes, so its hint is the cell's boundary
property FIXED_BBOX [property MASKHINTS_THKOX]
lef write vcom_buffer -pinonly
quit -noprompt
