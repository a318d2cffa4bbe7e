// GDSII stream writer (format: Calma GDSII Stream Format Manual, release 6.0).
#include <cmath>
#include <cstdio>
#include <fstream>

#include <unistd.h>

#include "skedl/error.hpp"
#include "skedl/io.hpp"

namespace skedl {
namespace {

enum Rec : uint8_t {
  HEADER = 0x00, BGNLIB = 0x01, LIBNAME = 0x02, UNITS = 0x03, ENDLIB = 0x04, BGNSTR = 0x05,
  STRNAME = 0x06, ENDSTR = 0x07, BOUNDARY = 0x08, SREF = 0x0A, TEXT = 0x0C, LAYER = 0x0D,
  DATATYPE = 0x0E, XY = 0x10, ENDEL = 0x11, SNAME = 0x12, TEXTTYPE = 0x16, STRING = 0x19,
  STRANS = 0x1A, ANGLE = 0x1C,
};
enum Type : uint8_t { NODATA = 0, BITARRAY = 1, INT16 = 2, INT32 = 3, REAL8 = 5, ASCII = 6 };

// GDSII 8-byte excess-64 base-16 real.
uint64_t gds_real(double v) {
  if (v == 0) return 0;
  uint64_t sign = v < 0 ? 1 : 0;
  v = std::fabs(v);
  int exp = 64;
  while (v >= 1) { v /= 16; ++exp; }
  while (v < 1.0 / 16) { v *= 16; --exp; }
  uint64_t mant = uint64_t(std::llround(v * std::ldexp(1.0, 56)));
  if (mant >> 56) { mant >>= 4; ++exp; }
  return (sign << 63) | (uint64_t(exp) << 56) | mant;
}

class Stream {
 public:
  explicit Stream(std::ostream& o) : o_(o) {}
  void rec(Rec r, Type t, size_t nbytes) {
    if (nbytes + 4 > 0xFFFF) throw GeometryError("GDS record too long");
    u16(uint16_t(nbytes + 4));
    o_.put(char(r));
    o_.put(char(t));
  }
  void empty(Rec r) { rec(r, NODATA, 0); }
  void i16(Rec r, std::initializer_list<int> v) {
    rec(r, INT16, 2 * v.size());
    for (int x : v) u16(uint16_t(x));
  }
  void str(Rec r, const std::string& s) {
    std::string p = s;
    if (p.size() % 2) p.push_back('\0');
    rec(r, ASCII, p.size());
    o_.write(p.data(), std::streamsize(p.size()));
  }
  void real8(Rec r, std::initializer_list<double> v) {
    rec(r, REAL8, 8 * v.size());
    for (double x : v) {
      uint64_t b = gds_real(x);
      for (int i = 7; i >= 0; --i) o_.put(char((b >> (8 * i)) & 0xFF));
    }
  }
  void xy(const std::vector<Point>& pts) {
    rec(XY, INT32, 8 * pts.size());
    for (const Point& p : pts) { u32(uint32_t(p.x)); u32(uint32_t(p.y)); }
  }
  void u16(uint16_t v) { o_.put(char(v >> 8)); o_.put(char(v & 0xFF)); }
  void u32(uint32_t v) { u16(uint16_t(v >> 16)); u16(uint16_t(v & 0xFFFF)); }

 private:
  std::ostream& o_;
};

// Fixed date (2000-01-01 00:00:00) so two runs give identical bytes.
const std::initializer_list<int> kDate = {2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0};

void write_boundary(Stream& s, GdsLD ld, const Polygon& p) {
  if (p.pts.size() > 8190) throw GeometryError("GDS polygon with more than 8190 vertices");
  s.empty(BOUNDARY);
  s.i16(LAYER, {ld.layer});
  s.i16(DATATYPE, {ld.datatype});
  std::vector<Point> pts = p.pts;
  pts.push_back(p.pts.front());  // GDS closes the ring explicitly
  s.xy(pts);
  s.empty(ENDEL);
}

// Pin or net name as GDS text at the rectangle's centre (the kit's label purpose).
void write_text(Stream& s, GdsLD ld, const Rect& r, const std::string& text) {
  s.empty(TEXT);
  s.i16(LAYER, {ld.layer});
  s.i16(TEXTTYPE, {ld.datatype});
  s.xy({{(r.x0 + r.x1) / 2, (r.y0 + r.y1) / 2}});
  s.str(STRING, text);
  s.empty(ENDEL);
}

void write_cell(Stream& s, const Cell& c) {
  s.i16(BGNSTR, kDate);
  s.str(STRNAME, c.name());
  for (const auto& [l, polys] : c.shapes())
    for (const Polygon& p : polys) write_boundary(s, info(l).drawing, p);
  // The cell box on prBoundary, as Magic writes it from FIXED_BBOX.
  if (c.boundary()) write_boundary(s, info(layer("prBoundary")).drawing, Polygon::from_rect(*c.boundary()));
  for (const Pin& pin : c.pins()) {
    write_boundary(s, info(pin.layer).pin, Polygon::from_rect(pin.rect));
    write_text(s, info(pin.layer).label, pin.rect, pin.name);
  }
  for (const Label& l : c.labels()) write_text(s, info(l.layer).label, l.rect, l.text);
  for (const Instance& i : c.instances()) {
    s.empty(SREF);
    s.str(SNAME, i.cell->name());
    if (i.xf.gds_reflect() || i.xf.gds_angle() != 0) {
      s.i16(STRANS, {i.xf.gds_reflect() ? 0x8000 : 0});
      if (i.xf.gds_angle() != 0) s.real8(ANGLE, {double(i.xf.gds_angle())});
    }
    s.xy({i.xf.offset});
    s.empty(ENDEL);
  }
  s.empty(ENDSTR);
}

}  // namespace

void write_gds(const Library& lib, const std::string& path) {
  const std::vector<const Cell*> order = lib.bottom_up();  // validates the hierarchy first
  const std::string tmp = path + ".tmp." + std::to_string(::getpid());
  std::ofstream f(tmp, std::ios::binary | std::ios::trunc);
  if (!f) throw GeometryError("cannot write '" + path + "': cannot create file");
  try {
    Stream s(f);
    s.i16(HEADER, {600});
    s.i16(BGNLIB, kDate);
    s.str(LIBNAME, lib.name());
    s.real8(UNITS, {1e-3, 1e-9});  // user unit = 1 um = 1000 dbu; dbu = 1 nm
    for (const Cell* c : order) write_cell(s, *c);
    s.empty(ENDLIB);
    f.close();
    if (!f) throw GeometryError("cannot write '" + path + "': write failed");
  } catch (...) {
    f.close();
    std::remove(tmp.c_str());
    throw;
  }
  if (std::rename(tmp.c_str(), path.c_str()) != 0) {
    std::remove(tmp.c_str());
    throw GeometryError("cannot write '" + path + "': rename failed");
  }
}

}  // namespace skedl
