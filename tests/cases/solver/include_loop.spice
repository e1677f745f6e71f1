* deck that includes itself
.include include_loop.spice
.end
