vzhold zhold 0 {hold_voltage}
vhold_control hold_control 0 pwl(0 1 {release} 1 {released} 0)
shold {output} zhold hold_control 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=100 roff=1e15
