// ============================================================
// Template.h  SPICE deck templates with {{key}} fields
// ============================================================
#pragma once

#include <map>
#include <string>
#include <vector>

namespace cupring {

using Fields = std::map<std::string, std::string>;

// {{key}} is replaced by its field; {{#list}} ... {{/list}} repeats once per
// entry of the named list. A field or list the template names but the caller
// does not give is an error naming the template and its line.
struct TemplateData {
  Fields fields;
  std::map<std::string, std::vector<Fields>> lists;
};

std::string render_template(const std::string& text, const TemplateData& data,
                            const std::string& template_name);

}  // namespace cupring
