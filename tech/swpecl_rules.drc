# swpecl project rule deck: library rules the kit deck cannot know.
#
#   klayout -b -r tech/swpecl_rules.drc -rd input=CELL.gds -rd topcell=CELL \
#           -rd report=OUT.lyrdb -rd template=build/tech/row.json
#
# $template is tech/row.py's table() as JSON (python -m swpecl.signoff.rules writes it):
# this deck holds rules, not numbers. Coordinates are relative to the cell boundary
# (prBoundary 189/4), so a cell is checked where it stands. One rule a line where it can be.

require "json"

t = JSON.parse(File.read($template))
source($input, $topcell)
report("swpecl project rules: #{$topcell}", $report)
deep

activ = input(1, 0)
poly = input(5, 0)
cnt = input(6, 0)
m1 = input(8, 0)
m3 = input(30, 0)
nwell = input(31, 0)
psd = input(14, 0)
bnd = input(189, 4)
pins = input(8, 2) + input(10, 2)
m3pin = input(30, 2)
other_pins = input(19, 2) + input(29, 2) + input(50, 2) + input(67, 2) + input(1, 2) + input(5, 2)

def dbox(x0, y0, x1, y1)
  RBA::DBox.new([x0, x1].min, [y0, y1].min, [x0, x1].max, [y0, y1].max)
end

def shapes(boxes)
  l = polygon_layer
  boxes.each { |b| l.insert(b) }
  l
end

bb = bnd.data.bbox
if bb.empty?
  polygon_layer.output("SW.bnd", "SW.bnd : cell has no prBoundary (189/4)")
  bb = input(8, 0).data.bbox
end
dbu = 0.001
X0 = bb.left * dbu
Y0 = bb.bottom * dbu
W = bb.width * dbu
H = bb.height * dbu
sw = t["SITE_W"]
rh = t["ROW_H"]
hw = t["RING_W"] / 2.0
off = lambda { |v, p| ((v / p) - (v / p).round).abs > 1e-6 }

# --- SW.grid: boundary on the site grid, one row high --------------------------------------
if bnd.data.count != 1 || off.call(X0, sw) || off.call(Y0, rh) || off.call(W, sw) || (H - rh).abs > 1e-6
  bnd.output("SW.grid", "SW.grid : boundary #{X0},#{Y0} #{W}x#{H} is not on the #{sw} x #{rh} site grid")
end

# --- SW.rail: Metal1 rails at the row edges -----------------------------------------------
rails = shapes([0.0, rh].map { |y| dbox(X0, Y0 + y - t["RAIL_W"] / 2, X0 + W, Y0 + y + t["RAIL_W"] / 2) })
rails.not(m1).output("SW.rail", "SW.rail : Metal1 rail missing at the template position (width #{t['RAIL_W']})")

# --- SW.m3: Metal3 only as full-width supply straps on the template tracks ----------------
straps = shapes((t["VDDH_Y"] + [t["VDDAO_Y"]]).map { |y| dbox(X0, Y0 + y - t["M3_STRAP_W"] / 2, X0 + W, Y0 + y + t["M3_STRAP_W"] / 2) })
m3.not(straps).output("SW.m3.a", "SW.m3.a : Metal3 off the VDDAO/VDDH tracks (leave the row's Metal3 free)")
straps.interacting(m3).not(m3).output("SW.m3.b", "SW.m3.b : a supply strap must run the full cell width")
m3pin.not(m3).output("SW.m3.c", "SW.m3.c : Metal3 pin without Metal3")

# --- SW.pin: signal and supply pins on Metal1/Metal2 inside the boundary ---------------------
inside = shapes([dbox(X0, Y0 - t["RAIL_W"] / 2, X0 + W, Y0 + rh + t["RAIL_W"] / 2)])
pins.not(inside).output("SW.pin.a", "SW.pin.a : pin outside the cell boundary")
pins.not(m1 + input(10, 0)).output("SW.pin.b", "SW.pin.b : pin shape without metal under it")
other_pins.output("SW.pin.c", "SW.pin.c : pins only on Metal1 or Metal2 (Metal3 for supply straps)")

# --- SW.well: NWell from NWELL_Y0 up, nothing below ---------------------------------------------
ov = t["NWELL_X_OVER"]
shapes([dbox(X0 - ov, Y0 + t["NWELL_Y0"], X0 + W + ov, Y0 + t["NWELL_Y1"])]).not(nwell)
  .output("SW.well.a", "SW.well.a : NWell must cover the template band #{t['NWELL_Y0']}..#{t['NWELL_Y1']}")
nwell.and(shapes([dbox(X0 - ov, Y0 - hw, X0 + W + ov, Y0 + t["NWELL_Y0"])]))
  .output("SW.well.b", "SW.well.b : NWell below the template edge #{t['NWELL_Y0']}")

# --- SW.ring: closed tie rings, contacted at the template positions -------------------------------
ntap = activ.and(nwell).not(psd)
ptap = activ.and(psd).not(nwell)
ring = lambda do |ylo, yhi|
  outer = dbox(X0 - hw, Y0 + ylo - hw, X0 + W + hw, Y0 + yhi + hw)
  inner = dbox(X0 + hw, Y0 + ylo + hw, X0 + W - hw, Y0 + yhi - hw)
  [shapes([outer]).not(shapes([inner])), shapes([inner])]
end
pring, phole = ring.call(0.0, t["PTAP_MID_Y"])
nring, nhole = ring.call(t["NTAP_MID_Y"], rh)
pring.not(ptap).output("SW.ring.p", "SW.ring.p : substrate tie ring (pSD Activ) open or missing")
nring.not(ntap).output("SW.ring.n", "SW.ring.n : NWell tie ring (Activ in NWell, no pSD) open or missing")

c = t["RING_CONT"] / 2
mid_xs = (0..(W / t["MID_CONT_PITCH"] + 1e-9).floor).map { |k| k * t["MID_CONT_PITCH"] }
mid_xs << W if mid_xs.last < W - 1e-9
want = []
[t["PTAP_MID_Y"], t["NTAP_MID_Y"]].each { |y| mid_xs.each { |x| want << [x, y] } }
(t["EDGE_CONT_Y_N"] + t["EDGE_CONT_Y_P"]).each { |y| [0.0, W].each { |x| want << [x, y] } }
shapes(want.map { |x, y| dbox(X0 + x - c, Y0 + y - c, X0 + x + c, Y0 + y + c) }).not(cnt)
  .output("SW.ring.cont", "SW.ring.cont : tie-ring contact missing at a template position (mid legs every #{t['MID_CONT_PITCH']} and at the edges, edge legs at #{t['EDGE_CONT_PITCH']} pitch)")

ngate = poly.and(activ).not(nwell)
pgate = poly.and(activ).and(nwell)
ngate.not_inside(phole).output("SW.ring.gn", "SW.ring.gn : NMOS outside its substrate tie ring")
pgate.not_inside(nhole).output("SW.ring.gp", "SW.ring.gp : PMOS outside its NWell tie ring")
