<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>rings.lydrc : guard-ring and deep n-well rule</description>
 <version/>
 <category>drc</category>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>false</autorun>
 <autorun-early>false</autorun-early>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name>drc_scripts</group-name>
 <menu-path/>
 <interpreter>dsl</interpreter>
 <dsl-interpreter-name>drc-dsl-xml</dsl-interpreter-name>
 <text>
# ------------------------------------------------------------------------------
# rings.lydrc : guard-ring and deep n-well rule
# ------------------------------------------------------------------------------

# Run as: klayout -b -r checks/rings.lydrc -rd gds=CELL.gds -rd netlist=CELL.spice
#                 -rd cell=CELL
#
# Extraction carries no substrate coupling, so every transistor must sit in a
# closed guard ring of its own kind (an nfet in a p+ ring, a pfet in an n+
# ring), and an nfet whose bulk is not ground must also sit in deep n-well. An
# nfet on ground may sit in or out of deep n-well, because inside it the p-well
# is tied to ground by its own p+ ring.
#
# The devices and their bulks come from the netlist, never from the layout's
# net names: with the deep n-well removed the p-well joins the substrate, and
# the name of the merged net depends on label order. The cell's subcircuit is
# flattened through every X instance of a subcircuit defined in the same file,
# and each bulk is judged by its net name at the top. An instance of a
# subcircuit that is neither defined nor a device model fails, and so does a
# subcircuit that instantiates itself.
#
# Gates are counted, not matched to devices. Gates in deep n-well go first to
# the nfets off ground and only the rest to the nfets on ground, so that no gate
# is counted twice. The rule fails when a group has fewer gates in place than it
# lists, and when the layout holds fewer gates of a kind than the netlist lists,
# so that a wrong layer or an empty read never passes.

GROUND = %w[vss vgnd gnd 0 sub]
GLOBAL = %w[0 gnd]
DEVICE_MODEL = /^sky130_fd_pr__/
TRANSISTOR_MODEL = /(nfet|pfet)/

def stop(message)
  puts "FAIL rings: #{message}"
  raise message
end

gds_path = $gds
netlist_path = $netlist
cell_name = $cell
stop("no gds given (-rd gds=...)") if gds_path.to_s.empty?
stop("no netlist given (-rd netlist=...)") if netlist_path.to_s.empty?
stop("no cell given (-rd cell=...)") if cell_name.to_s.empty?
stop("cannot read #{gds_path}") unless File.readable?(gds_path)
stop("cannot read #{netlist_path}") unless File.readable?(netlist_path)

# ------------------------------------------------------------------------------
# Subcircuits of the netlist
# ------------------------------------------------------------------------------

subcircuits = {}
globals = GLOBAL.dup
current = nil
text = File.read(netlist_path).gsub(/\r?\n\+/, " ")
text.each_line do |line|
  words = line.sub(/\s[$;].*/, "").strip.split
  next if words.empty? || words[0].start_with?("*")
  keyword = words[0].downcase
  if keyword == ".subckt"
    stop("#{netlist_path}: .subckt #{words[1]} inside .subckt #{current[:name]}") if current
    stop("#{netlist_path}: .subckt without a name") if words.size &lt; 2
    name = words[1].downcase
    stop("#{netlist_path}: subcircuit #{words[1]} is defined twice") if subcircuits.key?(name)
    ports = words[2..].take_while { |word| !word.include?("=") }.map(&amp;:downcase)
    ports.pop if ports.last == "params:"
    current = { name: words[1], ports: ports, lines: [] }
    subcircuits[name] = current
  elsif keyword.start_with?(".ends")
    current = nil
  elsif keyword == ".global"
    globals.concat(words[1..].map(&amp;:downcase))
  elsif current
    current[:lines] &lt;&lt; words
  end
end
stop("no subcircuit #{cell_name} in #{netlist_path}") unless subcircuits.key?(cell_name.downcase)

# ------------------------------------------------------------------------------
# Transistors below the cell, bulks named at the top
# ------------------------------------------------------------------------------

listed = Hash.new(0)

flatten = lambda do |subcircuit, nets, path, chain|
  subcircuit[:lines].each do |words|
    next unless words[0] =~ /^[xm]/i
    nodes = words[1..].take_while { |word| !word.include?("=") }.map(&amp;:downcase)
    nodes.pop if nodes.last == "params:"
    model = nodes.pop.to_s
    where = "#{path}#{words[0]} in #{subcircuit[:name]}"
    top_net = lambda do |net|
      nets.fetch(net) { globals.include?(net) ? net : "#{path}#{net}" }
    end

    child = words[0] =~ /^x/i &amp;&amp; subcircuits[model]
    if child
      if chain.include?(model)
        loop_names = (chain + [model]).map { |name| subcircuits[name][:name] }
        stop("subcircuit #{child[:name]} instantiates itself (#{loop_names.join(' -&gt; ')})")
      end
      unless nodes.size == child[:ports].size
        stop("#{where}: #{nodes.size} nets for the #{child[:ports].size} ports of #{child[:name]}")
      end
      child_nets = child[:ports].zip(nodes.map { |net| top_net.call(net) }).to_h
      flatten.call(child, child_nets, "#{path}#{words[0].downcase}/", chain + [model])
      next
    end

    unless model =~ TRANSISTOR_MODEL
      next if words[0] =~ /^x/i &amp;&amp; model =~ DEVICE_MODEL
      if words[0] =~ /^x/i
        stop("#{where}: subcircuit #{model} is instantiated but not defined in #{netlist_path}")
      end
      stop("#{where}: transistor model #{model} is neither an nfet nor a pfet")
    end
    stop("#{where}: expected drain, gate, source and bulk before the model") unless nodes.size == 4

    bulk = top_net.call(nodes[3])
    if model =~ /pfet/
      listed["pfet"] += 1
    elsif GROUND.include?(bulk)
      listed["nfet"] += 1
    else
      listed["nfet_dnw"] += 1
    end
  end
end

top = subcircuits[cell_name.downcase]
flatten.call(top, top[:ports].to_h { |port| [port, port] }, "", [cell_name.downcase])

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

source(gds_path, cell_name)
diff   = input(65, 20)
tap    = input(65, 44)
poly   = input(66, 20)
dnwell = input(64, 18)
nsdm   = input(93, 44)
psdm   = input(94, 20)

gate   = (poly &amp; diff)
ngate  = gate &amp; nsdm
pgate  = gate &amp; psdm
p_hole = (tap &amp; psdm).merged.holes
n_hole = (tap &amp; nsdm).merged.holes

n_total      = ngate.count
p_total      = pgate.count
n_ringed     = ngate.inside(p_hole)
n_in_dnw     = n_ringed.inside(dnwell).count
n_out_of_dnw = n_ringed.outside(dnwell).count
p_ringed     = pgate.inside(n_hole).count

# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

# Gates in deep n-well left over by the nfets off ground serve the nfets on it
n_spare_dnw = [n_in_dnw - listed["nfet_dnw"], 0].max

failures = []
groups = [
  ["nfet",     "closed p+ ring",                 n_out_of_dnw + n_spare_dnw],
  ["nfet_dnw", "closed p+ ring and deep n-well", n_in_dnw],
  ["pfet",     "closed n+ ring",                 p_ringed],
]
groups.each do |group, place, placed|
  count = listed[group]
  next if count == 0
  verdict = placed &gt;= count ? "pass" : "FAIL"
  failures &lt;&lt; "#{count - placed} #{group} outside a #{place}" if placed &lt; count
  puts format("group %-9s listed %4d  in a %-37s %4d  %s", group, count, place, placed, verdict)
end

n_listed = listed["nfet"] + listed["nfet_dnw"]
if n_total &lt; n_listed
  failures &lt;&lt; "the layout holds #{n_total} nfet gates, fewer than the #{n_listed} listed"
end
if p_total &lt; listed["pfet"]
  failures &lt;&lt; "the layout holds #{p_total} pfet gates, fewer than the #{listed['pfet']} listed"
end
total = listed.values.sum
if total == 0
  failures &lt;&lt; "the netlist lists no transistor"
end

summary = "#{cell_name}: #{total} devices listed, #{n_total + p_total} gates found, " \
          "#{n_out_of_dnw + n_in_dnw + p_ringed} placed"
if failures.empty?
  puts "PASS rings: #{summary}"
else
  stop("#{summary}; #{failures.join('; ')}")
end
</text>
</klayout-macro>
