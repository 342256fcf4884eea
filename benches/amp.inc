* the amplifier's levels above the leaf blocks, and the kit's standard cells
.include $ROOT/cells/line_in.sp
.include $ROOT/cells/line_out.sp
.include $ROOT/cells/wire_loads.sp
.include $ROOT/cells/core.sp
.include $ROOT/cells/amp.sp
.include sg13g2_stdcell.spice
