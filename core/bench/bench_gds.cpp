// Benchmark: build a cell of N rectangles (default 1,000,000) and write it as GDS.
// Prints build and write time and peak resident memory.
#include <sys/resource.h>

#include <chrono>
#include <iostream>

#include "skedl/io.hpp"

int main(int argc, char** argv) {
  const long n = argc > 1 ? std::atol(argv[1]) : 1000000;
  const std::string path = argc > 2 ? argv[2] : "bench.gds";
  using clk = std::chrono::steady_clock;
  auto t0 = clk::now();
  skedl::Library lib("bench");
  skedl::Cell& c = lib.new_cell("bench_rects");
  const skedl::Layer met1 = skedl::layer("met1");
  for (long i = 0; i < n; ++i) {
    skedl::Coord x = skedl::Coord(i % 1000) * 500, y = skedl::Coord(i / 1000) * 500;
    c.add_rect(met1, {x, y, x + 200, y + 300});
  }
  auto t1 = clk::now();
  skedl::write_gds(lib, path);
  auto t2 = clk::now();
  rusage ru{};
  getrusage(RUSAGE_SELF, &ru);
  std::cout << "rectangles " << n << "\nbuild_s " << std::chrono::duration<double>(t1 - t0).count()
            << "\nwrite_s " << std::chrono::duration<double>(t2 - t1).count() << "\npeak_rss_mb "
            << ru.ru_maxrss / 1024.0 << "\n";
}
