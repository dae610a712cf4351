# Storage spacing of the DICE cores: LVS on the kit's devices, then the collecting-diffusion distances

load File.expand_path("spacing.rb", __dir__)

# settings
settings = { "gds" => $gds, "schematic" => $schematic, "cell" => $cell, "report" => $report, "table" => $table,
             "storage" => $storage }
missing = settings.select { |_, value| value.to_s.empty? }.keys
raise "storage_spacing: no -rd #{missing.join(', ')}" unless missing.empty?
limit_um = Float($limit || "2.0")
cores = StorageSpacing.parse_storage($storage)

# KLayout reads the schematic relative to the layout, so hand it whole paths
gds, schematic_path, report_path, table_path = [$gds, $schematic, $report, $table].map { |path| File.expand_path(path) }
lvsdb_path = $lvsdb.to_s.empty? ? nil : File.expand_path($lvsdb)

source(gds, $cell)
flat
report_lvs(lvsdb_path) if lvsdb_path
schematic(schematic_path, RBA::NetlistSpiceReader.new(StorageSpacing::Reader.new))

# kit layers
activ = polygons(1, 0)
gatpoly = polygons(5, 0)
cont = polygons(6, 0)
nsd_block = polygons(7, 21)
metal1 = polygons(8, 0)
metal1_text = labels(8, 25)
metal2 = polygons(10, 0)
metal2_text = labels(10, 25)
psd = polygons(14, 0)
via1 = polygons(19, 0)
nwell = polygons(31, 0)
thickgateox = polygons(44, 0)

# derivations, after the kit's general and MOS derivations
pwell = extent.sized(1.0).not(nwell)
nactiv = activ.not(psd.join(nsd_block))
pactiv = activ.and(psd)
tgate = gatpoly.and(activ)
ngate = nactiv.and(tgate)
pgate = pactiv.and(tgate)
ngate_lv = ngate.not(thickgateox)
pgate_lv = pgate.not(thickgateox)
nsd_fet = nactiv.not(nwell).interacting(ngate).not(ngate)
psd_fet = pactiv.and(nwell).interacting(pgate).not(pgate)
ntap = nactiv.and(nwell).not(gatpoly)
ptap = pactiv.and(pwell).not(gatpoly)

# devices
extract_devices(mos4("sg13_lv_nmos"), { "SD" => nsd_fet, "G" => ngate_lv, "tS" => nsd_fet, "tD" => nsd_fet,
                                        "tG" => gatpoly, "W" => pwell })
extract_devices(mos4("sg13_lv_pmos"), { "SD" => psd_fet, "G" => pgate_lv, "tS" => psd_fet, "tD" => psd_fet,
                                        "tG" => gatpoly, "W" => nwell })

# connectivity
connect(pwell, ptap)
connect(nwell, ntap)
connect(ntap, cont)
connect(ptap, cont)
connect(gatpoly, cont)
connect(nsd_fet, cont)
connect(psd_fet, cont)
connect(cont, metal1)
connect(metal1, via1)
connect(via1, metal2)
connect(metal1, metal1_text)
connect(metal2, metal2_text)

# comparison
align
netlist.simplify
schematic.simplify
matched = compare

# storage nets through the cross-reference
check = StorageSpacing::Check.new($cell, limit_um, source.layout.dbu)
check.lvs(matched)
layout_circuit = netlist.circuit_by_name($cell)
schematic_circuit = schematic.circuit_by_name($cell)
check.circuits(layout_circuit, schematic_circuit)
labels = StorageSpacing.top_labels(source.layout, source.cell_obj, 8, 25)
cores.each do |levels|
  check.find_nets(levels, labels, lvs_data.xref) { |point| l2n_data.probe_net(metal1.data, point) }
end

# collecting diffusions
if check.errors.empty?
  diffusion = { "n+" => nsd_fet.data, "p+" => psd_fet.data }
  cores.each do |levels|
    check.measure(levels) { |net, kind| l2n_data.shapes_of_net(net, diffusion[kind], true) }
  end
end

check.write_report(report_path)
check.write_table(table_path)
exit(check.result)
