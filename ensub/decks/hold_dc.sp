vzhold zhold 0 {hold_voltage}
vhold_control hold_control 0 pwl(0 1 {release} 1 {released} 0)
ghold {output} zhold cur={{v(hold_control)*(v({output})-v(zhold))*{conductance}}}
