# forge::flow -- placeholder until its package lands.
namespace eval forge::flow {}
package provide forge::flow 0.1
