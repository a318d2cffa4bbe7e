// Writes the library: OUT/gds/<cell>.gds, OUT/mag/<cell>.mag for every cell (or those
// named) and OUT/lef/skedl_dr.lef with all of them. `--fault F` plants a fault (for the checks' own tests) and may only be used with
// an OUT outside build/.
#include <filesystem>
#include <iostream>

#include "cells.hpp"
#include "skedl/error.hpp"
#include "skedl/io.hpp"
#include "skedl/lef.hpp"

int main(int argc, char** argv) {
  using namespace skedl;
  std::string out;
  cells::Faults faults;
  std::vector<std::string> only;
  for (int i = 1; i < argc; ++i) {
    std::string a = argv[i];
    if (a == "--list") {  // the registered cells, one per line
      for (const auto& d : cells::all()) std::cout << d.name << "\n";
      return 0;
    }
    if (a == "--fault" && i + 1 < argc) faults.on.insert(argv[++i]);
    else if (!a.empty() && a[0] == '-') out.clear(), i = argc;  // unknown option: usage
    else if (out.empty()) out = a;
    else only.push_back(a);
  }
  if (out.empty()) {
    std::cerr << "usage: skedl_cells --list | OUTDIR [--fault NAME]... [CELL]...\n";
    return 2;
  }
  try {
    for (const std::string& f : faults.on) {
      bool known = false;
      for (const auto& d : cells::all())
        for (const auto& g : d.faults) known |= g == f;
      if (!known) throw GeometryError("unknown fault '" + f + "'");
    }
    for (const std::string& n : only) {
      bool known = false;
      for (const auto& d : cells::all()) known |= d.name == n;
      if (!known) throw GeometryError("unknown cell '" + n + "'");
    }
    std::filesystem::create_directories(out + "/gds");
    std::filesystem::create_directories(out + "/mag");
    std::filesystem::create_directories(out + "/lef");
    Library all("skedl_dr");
    for (const auto& d : cells::all()) {
      if (!only.empty() && std::find(only.begin(), only.end(), d.name) == only.end()) continue;
      d.build(all, faults);
    }
    write_lef(all, out + "/lef/skedl_dr.lef");
    for (const auto& d : cells::all()) {
      if (!only.empty() && std::find(only.begin(), only.end(), d.name) == only.end()) continue;
      Library lib(d.name);
      d.build(lib, faults);
      write_gds(lib, out + "/gds/" + d.name + ".gds");
      write_mag(lib, out + "/mag");
    }
  } catch (const GeometryError& e) {
    std::cerr << "skedl_cells: " << e.what() << "\n";
    return 1;
  }
  return 0;
}
