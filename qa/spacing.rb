# Storage spacing helpers for qa/storage_spacing.lvs

module StorageSpacing

  KINDS = { 1 => "n+", 0 => "p+" }

  # schematic devices
  class Reader < RBA::NetlistSpiceReaderDelegate

    MODELS = %w[sg13_lv_nmos sg13_lv_pmos]

    def wants_subcircuit(name)
      MODELS.include?(name.downcase)
    end

    # The cell schematics call the kit's models as subcircuits (X lines), so
    # turn each call into a MOS4 device with W and L in um, as the extractor gives them.
    # W is the total over the fingers, as in the kit's reader, so only m multiplies it.
    def element(circuit, element, name, model, value, nets, parameters)
      return super unless element == "X" && MODELS.include?(model.downcase)
      if nets.size != 4
        error("#{element}#{name}: #{model} needs four nets (D G S B), got #{nets.size}")
      end
      netlist = circuit.netlist
      # device_class_by_name misses a lower-case class in a case-insensitive netlist, so look for it by hand
      device_class = netlist.each_device_class.find { |known| known.name.casecmp?(model) }
      unless device_class
        device_class = RBA::DeviceClassMOS4Transistor.new
        device_class.name = model.downcase
        netlist.add(device_class)
      end
      device = circuit.create_device(device_class, name)
      %w[D G S B].each_with_index { |terminal, index| device.connect_terminal(terminal, nets[index]) }
      device.set_parameter("W", (parameters["W"] || 0.0) * (parameters["M"] || 1.0) * 1e6)
      device.set_parameter("L", (parameters["L"] || 0.0) * 1e6)
      true
    end

  end

  # storage nets, measurements and the two outputs
  class Check

    attr_reader :errors

    def initialize(cell, limit_um, dbu)
      @cell = cell
      @limit_um = limit_um
      @dbu = dbu
      @errors = []
      @measurements = []
      @nets = {}
    end

    def lvs(matched)
      @errors << "lvs: the layout does not match the schematic" unless matched
    end

    def circuits(layout, schematic)
      @layout_circuit = layout
      @schematic_circuit = schematic
      @errors << "no circuit #{@cell} in the layout" unless layout
      @errors << "no circuit #{@cell} in the schematic" unless schematic
    end

    # Yields each label point for the layout net under it.
    def find_nets(levels, labels, xref)
      return unless @layout_circuit && @schematic_circuit
      levels.each_key do |name|
        schematic_net = @schematic_circuit.net_by_name(name)
        points = labels.fetch(name, [])
        @errors << "storage net #{name} is missing from the schematic" unless schematic_net
        @errors << "storage net #{name} is missing from the layout (no Metal1 text in the top cell)" if points.empty?
        next unless schematic_net

        layout_net = xref && xref.other_net_for(schematic_net)
        unless layout_net
          @errors << "schematic net #{name} has no matching layout net"
          next
        end
        points.each do |point|
          net = yield point
          next if StorageSpacing.same_net?(net, layout_net)
          where = format("%.3f,%.3f", point.x * @dbu, point.y * @dbu)
          @errors << "label #{name} at #{where} um sits on layout net #{StorageSpacing.net_name(net)}, " \
                     "but schematic #{name} is matched to layout net #{StorageSpacing.net_name(layout_net)}"
        end
        @nets[name] = layout_net
      end
    end

    # Yields a layout net and a kind (n+ or p+) for its diffusion region.
    def measure(levels)
      regions = {}
      diffusion = lambda do |name, kind|
        regions[[name, kind]] ||= begin
          region = yield(@nets[name], kind).merged
          @errors << "storage net #{name} has no #{kind} source/drain diffusion" if region.is_empty?
          region
        end
      end

      levels.keys.combination(2).each do |first, second|
        [1, 0].each do |value|
          kinds = [first, second].map { |name| KINDS[value == 1 ? levels[name] : 1 - levels[name]] }
          region_a = diffusion.call(first, kinds[0])
          region_b = diffusion.call(second, kinds[1])
          next if region_a.is_empty? || region_b.is_empty?

          distance, edge_a, edge_b, point_a, point_b = StorageSpacing.least_distance(region_a, region_b)
          # Floor to the nanometre, so that a printed figure is never better than the layout.
          um = (distance * @dbu * 1000 + 1e-6).floor / 1000.0
          @measurements << { first: first, second: second, value: value, kinds: kinds, um: um,
                             edges: RBA::DEdgePair.new(edge_a.to_dtype(@dbu), edge_b.to_dtype(@dbu)),
                             line: RBA::DEdge.new(point_a * @dbu, point_b * @dbu),
                             short: um < @limit_um }
        end
      end
    end

    def violations
      @measurements.count { |item| item[:short] }
    end

    def least
      @measurements.min_by { |item| item[:um] }
    end

    def result
      return 1 unless @errors.empty?
      violations > 0 ? 2 : 0
    end

    def write_report(path)
      rdb = RBA::ReportDatabase.new("storage_spacing")
      rdb.description = "Collecting-diffusion spacing of the storage nodes of #{@cell}, limit #{@limit_um} um"
      rdb.top_cell_name = @cell
      cell = rdb.create_cell(@cell)
      short_tag = rdb.user_tag_id("below_limit")

      unless @errors.empty?
        category = rdb.create_category("errors")
        category.description = "Storage nets not found or not matched"
        @errors.each { |text| rdb.create_item(cell.rdb_id, category.rdb_id).add_value(text) }
      end

      @measurements.each do |item|
        category = rdb.create_category("#{item[:first]}-#{item[:second]} #{item[:value]}")
        category.description = "#{item[:first]} #{item[:kinds][0]} to #{item[:second]} #{item[:kinds][1]}, " \
                               "stored #{item[:value]}: #{format('%.3f', item[:um])} um"
        category.description += ", below #{@limit_um} um" if item[:short]
        entry = rdb.create_item(cell.rdb_id, category.rdb_id)
        entry.add_value(item[:edges])
        entry.add_value(item[:line])
        entry.add_value(item[:um])
        entry.add_tag(short_tag) if item[:short]
      end
      rdb.save(path)
    end

    def write_table(path)
      lines = @measurements.map do |item|
        [item[:first], item[:second], item[:value], *item[:kinds], format("%.3f", item[:um])].join(" ")
      end
      lines += @errors.map { |text| "error #{text}" }
      least_item = least
      figure = least_item ? format("%.3f", least_item[:um]) : "none"
      lines << "summary measurements=#{@measurements.size} min=#{figure} violations=#{violations} " \
               "errors=#{@errors.size}"
      File.write(path, lines.join("\n") + "\n")
    end

  end

  # "va:1,va_b:0,vb:1,vb_b:0;m_va:1,..." -> [{ "va" => 1, ... }, ...]
  def self.parse_storage(text)
    cores = text.to_s.split(";").map(&:strip).reject(&:empty?)
    raise "no storage nets given (-rd storage=net:level,...)" if cores.empty?
    cores.map do |core|
      levels = {}
      core.split(",").each do |entry|
        net, level = entry.split(":").map(&:strip)
        unless net && %w[0 1].include?(level)
          raise "storage entry '#{entry}' is not net:0 or net:1"
        end
        levels[net] = level.to_i
      end
      raise "a core needs four storage nets, got '#{core}'" unless levels.size == 4
      levels
    end
  end

  def self.same_net?(first, second)
    first && second && first.qname == second.qname && first.cluster_id == second.cluster_id
  end

  def self.net_name(net)
    net ? net.expanded_name : "(none)"
  end

  # Metal1 texts of the top cell only: name -> [points in dbu]
  def self.top_labels(layout, cell, layer, datatype)
    labels = Hash.new { |hash, key| hash[key] = [] }
    index = layout.find_layer(layer, datatype)
    return labels unless index
    cell.shapes(index).each(RBA::Shapes::STexts) do |shape|
      labels[shape.text.string] << shape.text.trans.disp
    end
    labels
  end

  # least distance between two sets of polygons in dbu, with its edges and nearest points
  def self.least_distance(first, second)
    best = nil
    first.each do |polygon_a|
      polygon_a.each_edge do |edge_a|
        second.each do |polygon_b|
          polygon_b.each_edge do |edge_b|
            distance, point_a, point_b = edge_distance(edge_a, edge_b)
            best = [distance, edge_a, edge_b, point_a, point_b] if best.nil? || distance < best[0]
          end
        end
      end
    end
    best
  end

  # Edge#euclidian_distance rounds to whole dbu, so the distances here are worked out in floats.
  def self.edge_distance(edge_a, edge_b)
    if edge_a.intersects?(edge_b)
      point = (edge_a.intersection_point(edge_b) || edge_a.p1).to_dtype(1.0)
      return [0.0, point, point]
    end
    options = [edge_a.p1, edge_a.p2].map do |point|
      distance, foot = nearest(edge_b, point)
      [distance, point.to_dtype(1.0), foot]
    end
    options += [edge_b.p1, edge_b.p2].map do |point|
      distance, foot = nearest(edge_a, point)
      [distance, foot, point.to_dtype(1.0)]
    end
    options.min_by(&:first)
  end

  def self.nearest(edge, point)
    dx = edge.dx.to_f
    dy = edge.dy.to_f
    length = dx * dx + dy * dy
    share = length > 0 ? ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length : 0.0
    share = share.clamp(0.0, 1.0)
    foot = RBA::DPoint.new(edge.p1.x + share * dx, edge.p1.y + share * dy)
    [Math.hypot(point.x - foot.x, point.y - foot.y), foot]
  end

end
