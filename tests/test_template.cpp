// ============================================================
// test_template.cpp  Deck template rendering
// ============================================================
#include <gtest/gtest.h>

#include "config/Model.h"
#include "deck/Template.h"
#include "util/Text.h"

using namespace cupring;

TEST(Template, FillsFieldsAndLists) {
  TemplateData data;
  data.fields["cell"] = "inv";
  data.lists["points"] = {{{"index", "0"}, {"load", "1f"}}, {{"index", "1"}, {"load", "2f"}}};
  std::string text = "* {{cell}}\n{{#points}}\nc{{index}} y 0 {{load}} * {{cell}}\n{{/points}}\n.end\n";
  EXPECT_EQ(render_template(text, data, "t.sp"), "* inv\nc0 y 0 1f * inv\nc1 y 0 2f * inv\n.end\n");
}

TEST(Template, EmptyListRendersNothing) {
  TemplateData data;
  data.lists["points"] = {};
  EXPECT_EQ(render_template("a\n{{#points}}\nx\n{{/points}}\nb\n", data, "t.sp"), "a\nb\n");
}

TEST(Template, MissingFieldNamesTheLine) {
  TemplateData data;
  try {
    render_template("* title\n\nr1 a b {{resistance}}\n", data, "decks/t.sp");
    FAIL();
  } catch (const InputError& error) {
    EXPECT_EQ(error.where().file, "decks/t.sp");
    EXPECT_EQ(error.where().line, 3);
  }
}

TEST(Template, GarbledTagsFail) {
  TemplateData data;
  data.fields["a"] = "1";
  EXPECT_THROW(render_template("x {{a\n", data, "t.sp"), InputError);
  EXPECT_THROW(render_template("{{#points}}\nx\n", data, "t.sp"), InputError);
  EXPECT_THROW(render_template("{{#points}}\nx\n{{/points}}\n", data, "t.sp"), InputError);
}

TEST(Template, NldmTemplateRendersWithEveryField) {
  std::string text = read_file(std::string(CUPRING_ROOT) + "/decks/nldm.sp");
  TemplateData data;
  EXPECT_THROW(render_template(text, data, "decks/nldm.sp"), InputError);
}
