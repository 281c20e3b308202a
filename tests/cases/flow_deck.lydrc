<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description/>
 <category>drc</category>
 <interpreter>dsl</interpreter>
 <text>
# typed-in deck with the forms of the kit's own
if $in_gds
  source($in_gds)
end
report("typed-in runset", $report_file)

OFFGRID = false
tiles(1000.um)
deep
threads(8)
verbose(true)

active = input(11, 0)
m2 = input(20, 0)
v2 = input(25, 0)
m3 = input(30, 0)
v3 = input(35, 0)
m4 = input(40, 0)

class DRC::DRCLayer
  def with_holes(min, max)
    new_data = RBA::Region::new
    self.data.each do |p|
      if p.holes &gt;= (min || 0)
        new_data.insert(p)
      end
    end
    DRC::DRCLayer::new(@engine, new_data)
  end
end

info("DRC section")
(activesram , activenosram) = active.andnot(m2)
active.width(27.nm, projection).output("ACTIVE.W.1", "ACTIVE.W.1 : Min. vertical width of ACTIVE : 27nm")
(active &amp; m2).sized(30.um).not_interacting(active).size(-30.um).output("ACTIVE.LUP.1" , "ACTIVE.LUP.1 : latch-up : 30um")
(active &amp; m3).sized(30.um).not_interacting(active).size(-30.um).output("ACTIVE.LUP.1" , "ACTIVE.LUP.1 : latch-up : 30um")
m3s2 = m3.space(40.nm, projection).edges.with_angle(90)
m3s2.output("M3.S.2", "M3.S.2 : Min. horizontal spacing between M3 [on a track : 40nm")
m3s2.forget
v2.interacting(m2.enclosing(v2, 5.nm, projection).edges).output("V2.M2.EN.1", "V2.M2.EN.1 : enclosure : 5nm")
v2.not_interacting(m3.enclosing(v2, 1.dbu, projection).edges).output("V2.M3.AUX.2", "V2.M3.AUX.2 : width : 0nm")
((v2 - m3) + (v2 - m2)).output("V2.AUX.1" "V2.AUX.1 : V2 must be inside M2 and M3")
v3.interacting(m3.enclosing(v3, 5.nm, projection).edges).output("V3.M3.EN.1", "V3.M3.EN.1 : enclosure : 5nm")
v3.interacting(m4.enclosing(v3, 11.nm, projection).edges).output("V3.M4.EN.2", "V3.M4.EN.2 : enclosure : 11nm")
v3.not_interacting(m4.enclosing(v3, 1.dbu, projection).edges).output("V3.M4.AUX.2", "V3.M4.AUX.2 : width : 0nm")
m4.width(24.nm, projection).output("  ", "M4.W.1 : Min. vertical width of M4 : 24nm")

if OFFGRID
  [ :m3, :m4 ].each do |dwg|
    layer = binding.local_variable_get(dwg)
    layer.ongrid(1.nm).polygons(2.nm).output("GRID: vertexes on layer #{dwg}")
  end
end
</text>
</klayout-macro>
