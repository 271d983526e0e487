// ============================================================
// Model.cpp  Source locations, input errors and lookups
// ============================================================
#include "config/Model.h"

namespace cupring {

std::string Where::str() const {
  if (line <= 0) return file;
  return file + ":" + std::to_string(line);
}

InputError::InputError(const Where& where, const std::string& message)
    : std::runtime_error(where.str() + ": " + message), where_(where) {}

InputError::InputError(const std::string& file, int line, const std::string& message)
    : InputError(Where{file, line}, message) {}

const Rail* OperatingCondition::rail(const std::string& rail_name) const {
  for (const Rail& r : supplies)
    if (r.name == rail_name) return &r;
  for (const Rail& r : grounds)
    if (r.name == rail_name) return &r;
  return nullptr;
}

const Port* Cell::port(const std::string& port_name) const {
  for (const Port& p : ports)
    if (p.name == port_name) return &p;
  return nullptr;
}

}  // namespace cupring
