#include <cstdio>
#include <fstream>

#include <unistd.h>

#include "skedl/error.hpp"
#include "skedl/io.hpp"

namespace skedl {

void write_file_atomic(const std::string& path, const std::string& data) {
  const std::string tmp = path + ".tmp." + std::to_string(::getpid());
  {
    std::ofstream f(tmp, std::ios::binary | std::ios::trunc);
    if (!f) throw GeometryError("cannot write '" + path + "': cannot create file");
    f.write(data.data(), std::streamsize(data.size()));
    f.flush();
    if (!f) {
      std::remove(tmp.c_str());
      throw GeometryError("cannot write '" + path + "': write failed");
    }
  }
  if (std::rename(tmp.c_str(), path.c_str()) != 0) {
    std::remove(tmp.c_str());
    throw GeometryError("cannot write '" + path + "': rename failed");
  }
}

}  // namespace skedl
