// Cells: shapes on named layers, pins, instances of other cells in 8 orientations.
#pragma once
#include <map>
#include <memory>
#include <optional>
#include <string>
#include <vector>

#include "skedl/geom.hpp"
#include "skedl/layers.hpp"
#include "skedl/region.hpp"

namespace skedl {

// LEF/DEF orientation names; Mirror is applied before rotation (GDS STRANS convention).
enum class Orient { R0, R90, R180, R270, MX, MY, MXR90, MYR90 };

struct Transform {
  Orient orient = Orient::R0;
  Point offset;
  Point apply(Point p) const;
  Rect apply(const Rect& r) const;
  // Magic `transform a b c d e f` / GDS (reflect, angle) for this orientation.
  void matrix(int& a, int& b, int& d, int& e) const;
  bool gds_reflect() const;
  int gds_angle() const;  // degrees, counter-clockwise
};

enum class PinDir { Input, Output, InOut };
enum class PinUse { Signal, Clock, Power, Ground };

struct Pin {
  std::string name;
  Layer layer;
  Rect rect;
  PinDir dir = PinDir::Input;
  PinUse use = PinUse::Signal;
  bool abutment = false;  // rail pins that connect by abutment (VPWR, VGND)
};

// A net name without a port (names internal nets for extraction and LVS).
struct Label {
  std::string text;
  Layer layer;
  Rect rect;
};

class Cell;

struct Instance {
  const Cell* cell = nullptr;
  std::string name;
  Transform xf;
};

class Cell {
 public:
  explicit Cell(std::string name) : name_(std::move(name)) {}
  const std::string& name() const { return name_; }

  // Shape insertion checks the 5 nm grid, non-zero area and the layer; throws GeometryError.
  void add_rect(Layer l, const Rect& r);
  void add_rect(const std::string& layer_name, const Rect& r) { add_rect(layer(layer_name), r); }
  void add_polygon(Layer l, const Polygon& p);
  void add_region(Layer l, const Region& r);  // as its (keyholed) polygons
  void add_pin(const Pin& p);                 // pin shape must be on a pin-capable layer
  void add_label(const Label& l);             // layer must carry labels
  void add_instance(const Cell& c, const std::string& inst_name, Transform xf);
  void set_property(const std::string& key, const std::string& value) { props_[key] = value; }
  void set_boundary(const Rect& r);           // the cell box (FIXED_BBOX), e.g. 0 0 W 2720

  const std::map<Layer, std::vector<Polygon>>& shapes() const { return shapes_; }
  const std::vector<Pin>& pins() const { return pins_; }
  const std::vector<Label>& labels() const { return labels_; }
  const std::vector<Instance>& instances() const { return insts_; }
  const std::map<std::string, std::string>& properties() const { return props_; }
  const std::optional<Rect>& boundary() const { return boundary_; }

  Region region(Layer l) const;  // this cell's own shapes on l, merged
  Rect bbox() const;             // extent of shapes, pins, instances (and boundary)

 private:
  std::string name_;
  std::map<Layer, std::vector<Polygon>> shapes_;
  std::vector<Pin> pins_;
  std::vector<Label> labels_;
  std::vector<Instance> insts_;
  std::map<std::string, std::string> props_;
  std::optional<Rect> boundary_;
};

// A set of uniquely named cells; the unit the writers take.
class Library {
 public:
  explicit Library(std::string name) : name_(std::move(name)) {}
  const std::string& name() const { return name_; }
  Cell& new_cell(const std::string& name);  // throws GeometryError on a duplicate name
  const Cell* find(const std::string& name) const;
  const std::vector<std::unique_ptr<Cell>>& cells() const { return cells_; }
  // Cells ordered so every cell follows the cells it instantiates; throws on a cycle or an
  // instance of a cell that is not in this library.
  std::vector<const Cell*> bottom_up() const;

 private:
  std::string name_;
  std::vector<std::unique_ptr<Cell>> cells_;
};

}  // namespace skedl
