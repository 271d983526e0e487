// ============================================================
// Template.cpp  SPICE deck templates with {{key}} fields
// ============================================================
#include "deck/Template.h"

#include "config/Model.h"
#include "util/Text.h"

namespace cupring {

namespace {

std::string fill(const std::string& text, size_t base, const std::string& whole,
                 const Fields& fields, const Fields* entry, const std::string& name) {
  std::string out;
  size_t at = 0;
  while (true) {
    size_t open = text.find("{{", at);
    if (open == std::string::npos) {
      out += text.substr(at);
      return out;
    }
    size_t close = text.find("}}", open);
    int line = count_lines(whole, base + open) + 1;
    if (close == std::string::npos) throw InputError(name, line, "unclosed {{");
    std::string key = trim(text.substr(open + 2, close - open - 2));
    out += text.substr(at, open - at);
    const std::string* value = nullptr;
    if (entry && entry->count(key)) value = &entry->at(key);
    else if (fields.count(key)) value = &fields.at(key);
    if (!value) throw InputError(name, line, "no value for {{" + key + "}}");
    out += *value;
    at = close + 2;
  }
}

}  // namespace

std::string render_template(const std::string& text, const TemplateData& data,
                            const std::string& template_name) {
  std::string out;
  size_t at = 0;
  while (true) {
    size_t open = text.find("{{#", at);
    if (open == std::string::npos) {
      out += fill(text.substr(at), at, text, data.fields, nullptr, template_name);
      return out;
    }
    out += fill(text.substr(at, open - at), at, text, data.fields, nullptr, template_name);
    int line = count_lines(text, open) + 1;
    size_t close = text.find("}}", open);
    if (close == std::string::npos) throw InputError(template_name, line, "unclosed {{#");
    std::string list = trim(text.substr(open + 3, close - open - 3));
    std::string end_tag = "{{/" + list + "}}";
    size_t end = text.find(end_tag, close);
    if (end == std::string::npos) throw InputError(template_name, line, "no " + end_tag);
    auto found = data.lists.find(list);
    if (found == data.lists.end()) throw InputError(template_name, line, "no list " + list);

    // Drop the newline after the opening tag so each entry starts on its own line.
    size_t body_start = close + 2;
    if (body_start < text.size() && text[body_start] == '\n') ++body_start;
    std::string body = text.substr(body_start, end - body_start);
    for (const auto& entry : found->second)
      out += fill(body, body_start, text, data.fields, &entry, template_name);
    at = end + end_tag.size();
    if (at < text.size() && text[at] == '\n') ++at;
  }
}

}  // namespace cupring
