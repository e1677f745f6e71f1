* {label}
x{name} {in_node} VGND VNB VPB VPWR {out_node} {cell}
