* the amplifier's levels around the drawn core, and the kit's standard cells
.include $ROOT/cells/line_in.sp
.include $ROOT/cells/line_out.sp
.include $ROOT/cells/amp.sp
.include sg13g2_stdcell.spice
