// The kit's layers: one table (src/layers.cpp) with GDS numbers and Magic names.
#pragma once
#include <string>
#include <vector>

namespace skedl {

struct GdsLD {
  int layer = -1, datatype = -1;
  bool valid() const { return layer >= 0; }
};

struct LayerInfo {
  std::string name;       // kit name: li1, met1, areaid.standardc ...
  GdsLD drawing;          // shapes
  GdsLD pin;              // pin shapes (invalid if the layer carries no pins)
  GdsLD label;            // pin text
  std::string magic;      // Magic type painted as-is ("" = derived, e.g. diff -> ndiff/pdiff)
  std::string mask_hint;  // Magic MASKHINTS_<name> for implant/id layers Magic regenerates
};

using Layer = int;  // index into layer_table()

const std::vector<LayerInfo>& layer_table();
Layer layer(const std::string& name);  // throws GeometryError for an unknown name
const LayerInfo& info(Layer l);

}  // namespace skedl
