* node {node}
.meas tran {node}_rise when v({node})={rise_level} rise=1
.meas tran {node}_fall when v({node})={fall_level} fall=1
