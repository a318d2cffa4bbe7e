// The dual-rail cell placer: a cell is drawn as a right half (f rail) and its mirror image
// about the cell's vertical centreline (t rail). Both halves share one geometric description
// (rows of gates and diffusion regions, gate columns and pads); only the net names differ,
// so both rails see the same transistors and the same wires. Nets shared by the rails (CLK,
// VGND, VPWR) sit on the axis. Coordinates in a half are nm from the axis, outward positive.
#pragma once
#include <string>
#include <vector>

#include "skedl/cell.hpp"

namespace skedl::place {

// Vertical plan of every 2.72 um cell (nm). Derivations and rule names in place.cpp.
namespace plan {
constexpr Coord kHeight = 2720, kSite = 460;
constexpr Coord kNBottom = 235;  // nmos diffusion bottom (kit rows)
constexpr Coord kPTop = 2485;    // pmos diffusion top
constexpr Coord kColPitch = 480; // gate column pitch: pads of adjacent columns fit a row (poly.2)
enum Track { kTn, kTA, kTB, kTp };
constexpr Coord kNoLicon = -1;  // met1 tracks: over nmos, pad row A, pad row B, over pmos
enum PadRow { kRowA, kRowB };
}  // namespace plan

struct Gate {
  int col;          // column k >= 1, centred at 240 + 480 (k - 1) nm from the axis; 0 = off-grid
  Coord w;          // channel width, nm
  Coord l = 150;    // channel length, nm
  bool hvt = false; // pfet_01v8_hvt (keepers)
  Coord x = 0;      // centre (nm from the axis) of an off-grid gate (col 0), e.g. a keeper stack
  Coord centre() const { return col ? 240 + 480 * (col - 1) : x; }
};

// One half of a transistor row, from the axis outward: regions[0] is the diffusion shared
// with the mirror half on the axis, gates[i] lies between regions[i] and regions[i+1].
struct Row {
  std::vector<Gate> gates;
  std::vector<Coord> contact_x;  // licon centre per region; 0 = midpoint between its gates,
                                 // kNoLicon = none (the inner node of a series stack)
  Coord end_contact_x = 0;       // licon centre of the outermost region (required)
  std::vector<int> open;         // regions left without a licon (planted faults only)
};

// How a column's poly is contacted: pad row of the nmos gate and of the pmos gate. A column
// whose nmos and pmos gates are one net has one pad (pad_n); a split column has pad_n = A
// and pad_p = B.
struct Column {
  int col;
  plan::PadRow pad_n = plan::kRowA;
  plan::PadRow pad_p = plan::kRowB;
  bool split = false;
};

// Draws one half (sign = +1 right, -1 left) of a cell whose axis is at x = axis.
class Half {
 public:
  Half(Cell& cell, Coord axis, int sign) : cell_(cell), axis_(axis), sign_(sign) {}
  Rect abs(Coord x0, Coord y0, Coord x1, Coord y1) const;  // half coords -> cell coords
  void rect(const std::string& layer, Coord x0, Coord y0, Coord x1, Coord y1);
  Cell& cell() { return cell_; }

  static Coord col_x(int col) { return 240 + plan::kColPitch * (col - 1); }
  // Transistor rows: diffusion, gate poly, diffusion contacts with li1 stubs (stubs of
  // regions listed in `rail_regions` run into the VGND/VPWR li1 rail).
  void nmos_row(const Row& row, const std::vector<int>& rail_regions);
  void pmos_row(const Row& row, const std::vector<int>& rail_regions);
  // Poly columns joining the rows to their pads, with licon and li1 pads.
  void columns(const Row& n, const Row& p, const std::vector<Column>& cols);
  // Region contact x of row (after *_row): centre of its licon.
  Coord contact_x(const Row& row, int region) const;
  Rect pad_li(int col, plan::PadRow r) const;  // li1 of a pad (for pins and wiring), half coords

  // Wiring helpers (half coords).
  void li(Coord x0, Coord y0, Coord x1, Coord y1) { rect("li1", x0, y0, x1, y1); }
  void mcon(Coord xc, plan::Track t);                  // mcon centred at xc on track t
  void met1(Coord x0, Coord x1, plan::Track t);        // a track segment between mcon centres
  static Coord track_mcon_y0(plan::Track t);

 private:
  void row(const Row& row, bool nmos, const std::vector<int>& rail_regions);
  Cell& cell_;
  Coord axis_;
  int sign_;
};

// Rails, wells, implants, npc band, areaid.standardc, prBoundary and LEF properties of a
// cell `width` nm wide; `hvt_x` lists keeper gate spans (half coords x0, x1) for hvtp.
void draw_frame(Cell& cell, Coord width, const std::vector<std::pair<Coord, Coord>>& hvt_x);

// The supply pins of a cell `width` nm wide, as the kit's cells have them: VGND and VPWR on the
// met1 rails (abutting, LEF "shape ABUTMENT"), VNB and VPB as small pwell / nwell labels.
void add_supply_pins(Cell& cell, Coord width);

}  // namespace skedl::place
