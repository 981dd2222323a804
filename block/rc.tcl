# Layer RC for estimates before extraction: ORFS's sky130hd correlation, read where it lies.
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
