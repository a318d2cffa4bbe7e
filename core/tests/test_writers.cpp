// Writers: reproducible bytes, clear errors, no partial files.
#define BOOST_TEST_MODULE writers
#include <boost/test/included/unit_test.hpp>

#include <filesystem>
#include <fstream>
#include <sstream>

#include "skedl/error.hpp"
#include "skedl/io.hpp"
#include "skedl/testcells.hpp"

using namespace skedl;
namespace fs = std::filesystem;

static std::string slurp(const fs::path& p) {
  std::ifstream f(p, std::ios::binary);
  std::stringstream s;
  s << f.rdbuf();
  return s.str();
}

static fs::path tmpdir() {
  fs::path d = fs::temp_directory_path() / ("skedl_writers_" + std::to_string(::getpid()));
  fs::create_directories(d);
  return d;
}

BOOST_AUTO_TEST_CASE(gds_is_byte_identical) {
  fs::path d = tmpdir();
  for (const char* f : {"a.gds", "b.gds"}) {
    Library lib("skedl_test");
    build_test_library(lib);
    write_gds(lib, (d / f).string());
  }
  std::string a = slurp(d / "a.gds"), b = slurp(d / "b.gds");
  BOOST_TEST(a.size() > 1000u);
  BOOST_TEST((a == b));
  fs::remove_all(d);
}

BOOST_AUTO_TEST_CASE(unwritable_path) {
  Library lib("skedl_test");
  build_test_library(lib);
  BOOST_CHECK_THROW(write_gds(lib, "/nonexistent_dir/x.gds"), GeometryError);
  BOOST_CHECK_THROW(write_mag(lib, "/nonexistent_dir"), GeometryError);
  BOOST_TEST(!fs::exists("/nonexistent_dir"));
}

BOOST_AUTO_TEST_CASE(unmappable_layout_writes_nothing) {
  fs::path d = tmpdir();
  Library lib("bad");
  Cell& ok = lib.new_cell("ok");
  ok.add_rect("met1", {0, 0, 200, 200});
  Cell& c = lib.new_cell("bad");
  c.add_rect("diff", {0, 0, 500, 500});  // diffusion without nsdm/psdm has no Magic type
  try {
    write_mag(lib, d.string());
    BOOST_FAIL("expected GeometryError");
  } catch (const GeometryError& e) {
    BOOST_TEST(std::string(e.what()).find("without nsdm or psdm") != std::string::npos);
  }
  BOOST_TEST(fs::is_empty(d));  // not even the good cell's file
  Cell& c2 = lib.new_cell("badcut");
  c2.add_rect("li1", {0, 0, 500, 500});
  c2.add_rect("poly", {0, 0, 500, 500});
  c2.add_rect("licon1", {0, 0, 200, 170});  // not a 170 nm square
  lib.new_cell("x");
  BOOST_CHECK_THROW(mag_text(c2), GeometryError);
  fs::remove_all(d);
}

BOOST_AUTO_TEST_CASE(existing_file_survives_a_failed_write) {
  fs::path d = tmpdir();
  { std::ofstream(d / "keep.gds") << "old"; }
  Library lib("cyc");
  Cell& a = lib.new_cell("a");
  Cell& b = lib.new_cell("b");
  a.add_instance(b, "i", {});
  b.add_instance(a, "j", {});
  BOOST_CHECK_THROW(write_gds(lib, (d / "keep.gds").string()), GeometryError);
  BOOST_TEST(slurp(d / "keep.gds") == "old");
  BOOST_TEST(std::distance(fs::directory_iterator(d), fs::directory_iterator()) == 1);
  fs::remove_all(d);
}
