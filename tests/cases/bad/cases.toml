# Bad inputs a new user gives the commands (issue 10). Each runs from the
# repository root with {tmp} an empty folder; it must exit non-zero, print
# exactly one line on stderr that matches `line` (a regular expression) and
# nothing on stdout, and leave {tmp} empty. {root} is the repository,
# {gds} the library GDS `make` built, {bad} this folder.

[[case]]
name = "datasheet with a missing GDS"
argv = ["rift.report.datasheet", "{tmp}/cells", "--gds", "/missing.gds", "--pictures", "{tmp}/pictures"]
line = '^error: /missing\.gds: GDS missing'

[[case]]
name = "sign-off of an unknown cell"
argv = ["rift.checks.signoff", "--cells", "nosuch", "--build", "{tmp}/build", "--reports", "{tmp}/reports"]
line = "^error: --cells: unknown cell 'nosuch'"

[[case]]
name = "GDS into a folder nobody can write"
argv = ["rift.layout.build", "/proc/x.gds"]
line = '^error: /proc/x\.gds: '

[[case]]
name = "Magic views without PDK_ROOT"
argv = ["rift.views.magic", "{tmp}/mag"]
unset = ["PDK_ROOT"]
line = '^error: PDK_ROOT: PDK_ROOT not set'

[[case]]
name = "LVS against a schematic instancing an unknown subcircuit"
argv = ["rift.checks.lvs", "{gds}", "rift12t__inv_1", "{bad}/inv_1_unknown_subckt.spice", "--workdir", "{tmp}/lvs"]
line = '^error: \S*inv_1_unknown_subckt\.spice:4: XN0 is an instance of rift12t__nosuch_nfet'

[[case]]
name = "LVS against a schematic with w=oops"
argv = ["rift.checks.lvs", "{gds}", "rift12t__inv_1", "{bad}/inv_1_bad_value.spice", "--workdir", "{tmp}/lvs"]
line = '^error: \S*inv_1_bad_value\.spice:3: XN0 w=oops is not a number'

[[case]]
name = "LVS against a schematic without .ends"
argv = ["rift.checks.lvs", "{gds}", "rift12t__inv_1", "{bad}/inv_1_no_ends.spice", "--workdir", "{tmp}/lvs"]
line = '^error: \S*inv_1_no_ends\.spice:2: \.subckt rift12t__inv_1 has no \.ends'

[[case]]
name = "LEF of an unknown cell"
argv = ["rift.views.lef", "{tmp}/x.lef", "--cells", "inv_1", "nosuch"]
line = "^error: \\S*x\\.lef: unknown cell 'nosuch'"

[[case]]
name = "Verilog of an unknown cell"
argv = ["rift.views.verilog", "{tmp}/verilog", "--cells", "inv_1", "nosuch"]
line = "^error: \\S*verilog: unknown cell 'nosuch'"

[[case]]
name = "template document into a folder nobody can write"
argv = ["rift.views.template_doc", "/proc/template.md"]
line = '^error: /proc/template\.md: '

[[case]]
name = "Magic/GDS XOR with a missing GDS"
argv = ["rift.checks.xor", "/missing.gds", "{root}/build/mag", "rift12t__inv_1"]
line = '^error: /missing\.gds: GDS file missing'

[[case]]
name = "characterization of an unknown cell"
argv = ["rift.char.run", "--cells", "nosuch", "--out", "{tmp}/lib", "--work", "{tmp}/work"]
line = "^error: unknown cell 'nosuch'"

[[case]]
name = "characterization without PDK_ROOT"
argv = ["rift.char.run", "--cells", "inv_1", "--out", "{tmp}/lib", "--work", "{tmp}/work"]
unset = ["PDK_ROOT"]
line = '^error: PDK_ROOT: PDK_ROOT not set'

[[case]]
name = "committed-view comparison of a folder that does not exist"
argv = ["rift.views.committed", "--root", "{tmp}/nosuch"]
line = '^error: \S*nosuch: no such folder$'

[[case]]
name = "committed-view comparison of a folder without the datasheets' Liberty"
argv = ["rift.views.committed", "--root", "{tmp}"]
line = '^error: \S*: docs/cells: the fresh generation failed \(rift.report.datasheet\): lib/\S*\.lib: Liberty file missing'
