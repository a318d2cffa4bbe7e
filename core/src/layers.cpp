// Layer table. GDS numbers: $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp and the
// `calma` lines of the cifoutput section of libs.tech/magic/sky130A.tech; Magic type names
// from the same tech file's `types` section; mask hints from its `mask-hints` statements.
#include "skedl/layers.hpp"

#include "skedl/error.hpp"

namespace skedl {

const std::vector<LayerInfo>& layer_table() {
  static const std::vector<LayerInfo> t = {
      // name               drawing     pin          label        magic     mask hint
      {"nwell",             {64, 20},   {64, 16},    {64, 5},     "nwell",  ""},
      {"pwell",             {64, 44},   {122, 16},   {64, 59},    "pwell",  ""},
      {"diff",              {65, 20},   {65, 16},    {65, 6},     "",       ""},
      {"tap",               {65, 44},   {},          {65, 5},     "",       ""},
      {"poly",              {66, 20},   {66, 16},    {66, 5},     "poly",   ""},
      {"licon1",            {66, 44},   {},          {},          "",       ""},
      {"li1",               {67, 20},   {67, 16},    {67, 5},     "locali", ""},
      {"mcon",              {67, 44},   {},          {},          "viali",  ""},
      {"met1",              {68, 20},   {68, 16},    {68, 5},     "metal1", ""},
      {"via",               {68, 44},   {},          {},          "via1",   ""},
      {"met2",              {69, 20},   {69, 16},    {69, 5},     "metal2", ""},
      {"npc",               {95, 20},   {},          {},          "",       "NPC"},
      {"nsdm",              {93, 44},   {},          {},          "",       "NSDM"},
      {"psdm",              {94, 20},   {},          {},          "",       "PSDM"},
      {"hvtp",              {78, 44},   {},          {},          "",       "HVTP"},
      {"lvtn",              {125, 44},  {},          {},          "",       "LVTN"},
      {"areaid.standardc",  {81, 4},    {},          {},          "",       "STDCELL"},
      {"prBoundary",        {235, 4},   {},          {},          "",       ""},
  };
  return t;
}

Layer layer(const std::string& name) {
  const auto& t = layer_table();
  for (size_t i = 0; i < t.size(); ++i)
    if (t[i].name == name) return Layer(i);
  throw GeometryError("unknown layer '" + name + "'");
}

const LayerInfo& info(Layer l) {
  const auto& t = layer_table();
  if (l < 0 || size_t(l) >= t.size()) throw GeometryError("unknown layer index " + std::to_string(l));
  return t[size_t(l)];
}

}  // namespace skedl
