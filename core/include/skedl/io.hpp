// Writers: GDSII stream and Magic .mag text. Both validate first and write atomically:
// output goes to a temporary file beside the target and is renamed into place only when
// complete, so a failure leaves no partial file (and no changed old file).
#pragma once
#include <string>

#include "skedl/cell.hpp"

namespace skedl {

// All cells of `lib` into one GDS file (1 dbu = 1 nm, fixed timestamps: byte-reproducible).
void write_gds(const Library& lib, const std::string& path);

// One .mag per cell of `lib` into directory `dir` (magscale 1 2, 5 nm units, tech sky130A).
// Diffusion, poly and contacts become Magic's device and contact types; implants and ids
// are carried as MASKHINTS_* properties. Throws GeometryError if a layout has no exact
// Magic form (e.g. a contact cut that is not the kit's size, diff without implant).
void write_mag(const Library& lib, const std::string& dir);

// Text of one cell's .mag (what write_mag writes), for tests.
std::string mag_text(const Cell& cell);

// Atomic text/binary file write used by every writer and emitter.
void write_file_atomic(const std::string& path, const std::string& data);

}  // namespace skedl
