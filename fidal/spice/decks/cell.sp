* fidal {cell} at {corner}
{models}
.temp {temp}
.option {options}

{netlist}
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vvpb vpb 0 {vdd}
vvnb vnb 0 0
{sources}

xdut {ports} {subckt}

{loads}

.save {saves}
.end
