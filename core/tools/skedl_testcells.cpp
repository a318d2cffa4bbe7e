// Writes the reference library: OUT/skedl_test.gds, OUT/mag/*.mag, OUT/skedl_test.dump.
#include <filesystem>
#include <iostream>

#include "skedl/error.hpp"
#include "skedl/io.hpp"
#include "skedl/testcells.hpp"

int main(int argc, char** argv) {
  if (argc != 2) {
    std::cerr << "usage: skedl_testcells OUTDIR\n";
    return 2;
  }
  try {
    const std::string out = argv[1];
    std::filesystem::create_directories(out + "/mag");
    skedl::Library lib("skedl_test");
    skedl::build_test_library(lib);
    skedl::write_gds(lib, out + "/skedl_test.gds");
    skedl::write_mag(lib, out + "/mag");
    skedl::write_file_atomic(out + "/skedl_test.dump", skedl::dump_shapes(lib));
  } catch (const skedl::GeometryError& e) {
    std::cerr << "skedl_testcells: " << e.what() << "\n";
    return 1;
  }
  return 0;
}
